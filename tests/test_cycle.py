import numpy as np
import pytest

from sasir import cycle, measure

CASES = cycle.kit.ROOT / "tests/cases"
VDD = 1.08


def sweeps():
    return measure.read_wrdata(CASES / "cycle_rising.dat"), measure.read_wrdata(CASES / "cycle_falling.dat")


def curves():
    data = measure.read_wrdata(CASES / "cycle_conductance.dat")
    return data["vtune_v"], [data[f"g{code}"] for code in cycle.CODES]


# THRESHOLDS

def test_thresholds_of_a_made_up_sweep():
    # up rises through 0.54 V a third of the way from 0.93 to 0.94 V on the way up, and dn
    # two thirds of the way from 0.72 to 0.71 V on the way down.
    up_v, dn_v = cycle.thresholds(*sweeps(), VDD)
    assert up_v == pytest.approx(0.933333, abs=1e-6)
    assert dn_v == pytest.approx(0.713333, abs=1e-6)


def test_each_threshold_comes_from_its_own_direction():
    rising, falling = sweeps()
    with pytest.raises(ValueError, match="direction"):
        cycle.thresholds(falling, rising, VDD)


def test_a_threshold_missing_from_the_sweep_raises():
    rising, falling = sweeps()
    rising["up"] = np.zeros_like(rising["up"])
    with pytest.raises(ValueError, match="0 times"):
        cycle.thresholds(rising, falling, VDD)


def test_an_output_asserted_at_the_start_raises():
    rising, _ = sweeps()
    with pytest.raises(ValueError, match="not once from below"):
        cycle.assertion(rising["vtune_v"], rising["dn"], VDD / 2, 1)


def test_a_sweep_without_its_column_raises():
    rising, falling = sweeps()
    del falling["dn"]
    with pytest.raises(ValueError, match="lacks"):
        cycle.thresholds(rising, falling, VDD)


def test_a_garbled_sweep_file_raises():
    with pytest.raises(ValueError, match="ragged"):
        measure.read_wrdata(CASES / "cycle_garbled.dat")


def test_a_missing_sweep_file_raises():
    with pytest.raises(OSError):
        measure.read_wrdata(CASES / "cycle_missing.dat")


# CONDUCTANCE MATCHING

def test_conductance_is_matched_by_interpolation():
    vtune, conductance = curves()
    # g1 = 10 uS + 40 uS/V above 0.6 V
    assert cycle.conductance_at(vtune, conductance[1], 0.93) == pytest.approx(23.2e-6, rel=1e-9)
    assert cycle.matching_vtune(vtune, conductance[1], 23.2e-6) == pytest.approx(0.93, abs=1e-9)
    assert cycle.matching_vtune(vtune[::-1], conductance[2][::-1], 23.2e-6) == pytest.approx(0.732, abs=1e-9)


def test_step_margins_of_made_up_curves():
    # Widths of 1, 2, 5 and 8 units: a step lands at 0.6 V plus the overdrive scaled by the width ratio.
    vtune, conductance = curves()
    found = cycle.margins(vtune, conductance, 0.93, 0.75)
    expected = {(0, "rise"): 15.0, (0, "fall"): 30.0, (1, "rise"): -18.0, (1, "fall"): -45.0,
                (2, "rise"): 56.25, (2, "fall"): 90.0}
    assert set(found) == set(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-6), key


def test_a_conductance_out_of_reach_raises():
    vtune, conductance = curves()
    with pytest.raises(ValueError, match="0 times"):
        cycle.matching_vtune(vtune, conductance[0], 1e-3)
    with pytest.raises(ValueError, match="outside"):
        cycle.conductance_at(vtune, conductance[0], 1.2)
    # the wider code taken as the narrower one asks for more than the sweep reaches
    with pytest.raises(ValueError):
        cycle.step_margins(vtune, conductance[::-1], 0.93, 0.75, 0)


def test_a_curve_that_meets_its_target_twice_raises():
    vtune = np.array([0.5, 0.6, 0.7, 0.8])
    with pytest.raises(ValueError, match="2 times"):
        cycle.matching_vtune(vtune, np.array([1.0, 3.0, 1.0, 0.5]), 2.0)


# WORST CASE

def test_worst_case_takes_the_spread_into_account_in_either_order():
    nominal = {"steady": 10.0, "spread": 12.0}
    samples = {"steady": [9.0, 11.0], "spread": [6.0, 18.0]}
    margin, key, least = cycle.worst(nominal, samples)
    assert key == "spread"
    assert margin == pytest.approx(12.0 - 3 * np.sqrt(72.0))
    assert least == 6.0
    reverse = {name: nominal[name] for name in reversed(list(nominal))}
    assert cycle.worst(reverse, samples) == (margin, key, least)


def test_worst_case_follows_the_nominal_when_spreads_are_equal():
    nominal = {"first": 20.0, "second": 5.0}
    samples = {"first": [19.0, 21.0], "second": [4.0, 6.0]}
    assert cycle.worst(nominal, samples)[:2] == (pytest.approx(5.0 - 3 * np.sqrt(2.0)), "second")
    nominal = {"first": 5.0, "second": 20.0}
    samples = {"first": [4.0, 6.0], "second": [30.0, 2.0]}
    assert cycle.worst(nominal, samples) == (pytest.approx(20.0 - 3 * np.sqrt(392.0)), "second", 2.0)


def test_worst_case_refuses_unpaired_or_lone_samples():
    with pytest.raises(ValueError, match="different keys"):
        cycle.worst({"a": 1.0}, {"b": [1.0, 2.0]})
    with pytest.raises(ValueError, match="two or more"):
        cycle.worst({"a": 1.0}, {"a": [1.0]})
    with pytest.raises(ValueError):
        cycle.worst({}, {})


def test_identical_mismatch_draws_are_refused():
    cycle.distinct([0.93, 0.931, 0.929])
    with pytest.raises(RuntimeError, match="are one"):
        cycle.distinct([0.93, 0.931, 0.93])


# DECKS

def test_nominal_deck_drives_the_buses_of_each_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sasir_window vdd vss vtune s vbn vbp up dn\n.ends\n")
    deck = cycle.nominal_deck("ss_1v08_125", tmp_path / "header.spice", netlist, VDD)
    assert deck.startswith("* SASIR cycle")
    assert "xp0 p0 centre vtune 0 0 0 0 sasir_rtune3" in deck
    assert "xm2 m2 centre vtune vtune vtune 0 0 sasir_rtune3" in deck
    assert "vp3 p3 centre dc 0.0005" in deck and "vm3 m3 centre dc -0.0005" in deck
    assert "let g1 = (i(vm1) - i(vp1)) / 0.001" in deck
    assert "dc vtune 0 1.08 0.0005" in deck and "dc vtune 1.08 0 -0.0005" in deck
    assert deck.count(".subckt sasir_rtune3") == 1


def test_resistor_cell_is_not_defined_twice(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT sasir_rtune3 a b g0 g1 g2 g3 vss\n.ends\n")
    assert cycle.resistor_cell(netlist) == ""


def test_usage():
    assert cycle.main(["cycle", "extra"]) == 2
