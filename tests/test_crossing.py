import csv

import pytest

from sasir import crossing, kit, post


def test_sixteen_crossings_with_and_against():
    corners = crossing.sweep_corners()
    assert len(corners) == len(set(corners)) == 16
    parsed = [kit.corner(name) for name in corners]
    assert {(c.process, c.res) for c in parsed} == {("ss", "wcs"), ("ss", "bcs"), ("ff", "bcs"), ("ff", "wcs")}
    assert {c.temp for c in parsed} == {-40.0, 125.0}
    assert {c.vdd for c in parsed} == {1.08, 1.32}
    assert all(c.res == c.cap for c in parsed)


def test_expand_inlines_parents_and_fixtures_and_sets_params(tmp_path):
    text = crossing.expand(crossing.ROOT / "bench/irr.sp", tmp_path / "h.spice", tmp_path / "n.spice",
                           {"open_cool": 30, "open_slow": 32, "open_hot": 31})
    lines = text.splitlines()
    assert lines[0].startswith("SASIR image rejection")
    assert lines[1:3] == [f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'n.spice'}"]
    assert "$ROOT" not in text
    assert ".subckt sasir_top" in text and ".subckt sasir_quadrature" in text
    assert ".param open_cool=30 open_slow=32 open_hot=31" in lines


def test_expand_refuses_a_param_it_cannot_find(tmp_path):
    with pytest.raises(ValueError):
        crossing.expand(crossing.ROOT / "bench/irr.sp", tmp_path / "h", None, {"open_warm": 20})


def test_printed_figures_take_the_last_value_and_skip_other_lines():
    log = "gain_db = -1.5\nnot a figure\nsettle = 1e-06 at= 3\nref_kohm = 70.7\ngain_db = -1.25\n"
    assert crossing.printed(log) == {"gain_db": -1.25, "ref_kohm": 70.7}


def test_results_table_keeps_failures(tmp_path):
    rows = [("ss_1v08_125", "tuning", "ok", {"code": 3, "settle_us": 30.6, "ready_us": 40.0,
                                             "wrong_way_steps": 0, "vtune_v": 0.93, "cpu_s": 200.0}),
            ("ff_1v32_m40", "opamp", "failed: ngspice failed", {})]
    table = crossing.write_table(rows, tmp_path).read_text()
    assert "code 3, settle_us 30.6, ready_us 40, wrong_way_steps 0, vtune_v 0.93" in table
    assert "failed: ngspice failed" in table
    with open(tmp_path / "results.csv") as handle:
        records = list(csv.DictReader(handle))
    assert {(r["bench"], r["figure"]) for r in records} >= {("tuning", "code"), ("opamp", "")}
    assert [r["status"] for r in records if r["bench"] == "opamp"] == ["failed: ngspice failed"]


def test_irr_opening_from_the_drift_settling():
    assert crossing.irr_opening(14.2) == 15
    assert crossing.irr_opening(14.6) == 16
    assert crossing.irr_opening(4.0) == crossing.IRR_EARLIEST_US
    with pytest.raises(ValueError):
        crossing.irr_opening(float("nan"))


def test_sweep_opens_irr_at_the_drift_settling_and_fails_without_it(monkeypatch):
    loops = {"ss_1v08_125": {"code": 3, "settle_us": 9.0, "settle_fine_us": 17.3},
             "ff_1v32_125": {"code": 3, "settle_us": 9.0, "settle_fine_us": float("nan")}}
    openings = {}

    def whole_ip(corner, bench, folder, opening_us):
        openings[corner, bench] = opening_us
        return {"irr_2m_db": 48.0}

    monkeypatch.setattr(crossing, "tuning", lambda corner, folder: loops[corner])
    monkeypatch.setattr(crossing, "whole_ip", whole_ip)
    rows = crossing.sweep(list(loops), [], jobs=1)
    status = {(corner, bench): result for corner, bench, result, _ in rows}
    assert openings[("ss_1v08_125", "irr")] == 18
    assert status[("ss_1v08_125", "irr")] == "ok"
    assert status[("ff_1v32_125", "startup")] == "ok"
    assert status[("ff_1v32_125", "irr")].startswith("failed: the loop alone still drifts")
    assert ("ff_1v32_125", "irr") not in openings


def test_a_failed_case_is_recorded_not_raised():
    def broken():
        raise RuntimeError("tuning: ngspice failed\nmore lines")

    assert crossing.attempt(("tt_1v20_27", "tuning", broken)) == (
        "tt_1v20_27", "tuning", "failed: tuning: ngspice failed", {})


def test_usage_and_unknown_benches():
    assert crossing.main(["crossing"]) == 2
    assert crossing.main(["crossing", "warm"]) == 2
    assert crossing.main(["crossing", "sweep", "ss_1v08_125", "nothing"]) == 2
    with pytest.raises(ValueError):
        crossing.main(["crossing", "sweep", "xx_1v08_125"])


def test_simulate_records_the_child_cpu_time_and_fails_on_errors(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    log = crossing.simulate(deck, tmp_path, "divider")
    assert crossing.printed(log)["half"] == pytest.approx(0.5)
    assert post.cpu_seconds(log) >= 0
    with pytest.raises(RuntimeError):
        crossing.simulate(deck.replace("r2 b 0 1k", "r2 b 0 1k\nq9 x y z nomodel"), tmp_path, "broken")
