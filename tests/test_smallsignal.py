import numpy as np
import pytest

from sasir import smallsignal

FREQ = np.logspace(2, 8, 241)
TUNE = """xa2 vdd vss s tap m vbp vbn sasir_opamp
xa1 vdd vss a h o1 vbp e1b e2b e3b sasir_loopamp ; loop amplifier
"""
CELLS = """.subckt sasir_opamp vdd vss inp inn out vbp vbn
.ends
.subckt sasir_loopamp vdd vss inp inn out vbp e1b e2b e3b
.ends
"""


def write(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def state(up=False, dn=False, more=False, less=False, a=0.390, h=0.390, o1=0.8, supply=1.2):
    return {"up": up, "dn": dn, "more": more, "less": less, "a": a, "h": h, "o1": o1,
            "vtune": o1, "supply": supply}


def window(codes_up=(), codes_dn=(), codes_more=(), codes_less=()):
    return {code: state(up=code in codes_up, dn=code in codes_dn, more=code in codes_more,
                        less=code in codes_less) for code in smallsignal.CODES}


# CODE SEARCH

def test_search_holds_inside_the_window():
    assert smallsignal.search(window()) == 2


def test_search_steps_up_to_the_top():
    assert smallsignal.search(window(codes_up=(2, 3))) == 3


def test_search_steps_down_twice():
    assert smallsignal.search(window(codes_dn=(2, 1))) == 0


def test_search_stops_where_the_window_clears():
    assert smallsignal.search(window(codes_dn=(2,))) == 1


def test_no_step_up_while_the_loop_asks_for_less():
    assert smallsignal.search(window(codes_up=(2,), codes_less=(2,))) == 2


def test_no_step_down_while_the_loop_asks_for_more():
    assert smallsignal.search(window(codes_dn=(2,), codes_more=(2,))) == 2


def test_search_refuses_a_cycle():
    with pytest.raises(RuntimeError):
        smallsignal.search(window(codes_up=(2,), codes_dn=(3,)))


def test_regulation_needs_lock_and_headroom():
    assert smallsignal.regulates(state())
    assert not smallsignal.regulates(state(a=0.394))
    assert not smallsignal.regulates(state(a=0.386))
    assert not smallsignal.regulates(state(o1=1.15))
    assert not smallsignal.regulates(state(o1=0.05))


# OPERATING-POINT LOG

def op_log(code_lines):
    lines = []
    for code in smallsignal.CODES:
        values = {"up": 0, "dn": 0, "more": 0, "less": 0, "a": 0.39, "h": 0.39, "o1": 0.8, "vtune": 0.8,
                  "supply": 1.2, "e1": 1.2 * (code >= 1), "e2": 1.2 * (code >= 2), "e3": 1.2 * (code >= 3)}
        values.update(code_lines.get(code, {}))
        lines += [f"c{code}_{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_states_read_levels_against_half_supply():
    states = smallsignal.states(op_log({1: {"up": 1.19, "dn": 0.01}, 3: {"dn": 0.7}}))
    assert states[1]["up"] and not states[1]["dn"]
    assert states[3]["dn"] and not states[3]["up"]
    assert states[2]["a"] == pytest.approx(0.39)


def test_states_refuse_a_missing_line():
    log = op_log({}).replace("c2_less = 0\n", "")
    with pytest.raises(RuntimeError):
        smallsignal.states(log)


def test_states_refuse_a_code_the_logic_did_not_hold():
    with pytest.raises(RuntimeError):
        smallsignal.states(op_log({2: {"e2": 0.0}}))


# LOOP FIGURES

def tian_files(folder, tag, code, ugf, margin, pole=None):
    """Probe data whose Tian loop gain is ugf/(j f) with a fixed extra lag, so the margin is known."""
    gain = ugf / (1j * FREQ) * np.exp(-1j * np.radians(90.0 - margin))
    double = gain / (gain + 1.0)
    filter_gain = 1.0 / (1.0 + 1j * FREQ / pole) if pole else np.ones_like(FREQ)
    zero, one = np.zeros_like(FREQ), np.ones_like(FREQ)
    names = ["frequency", "vr", "vi", "ir", "ii", "gr", "gi"]
    write(folder / f"tian_{tag}_c{code}_1.dat", names, [FREQ, zero, zero, double.real / 2, double.imag / 2, zero, zero])
    write(folder / f"tian_{tag}_c{code}_2.dat", names, [FREQ, one, zero, zero, zero, filter_gain.real, filter_gain.imag])


def loop_case(folder, margins_a1, margins_a2, crossovers, pole=1.5e6):
    for code in smallsignal.CODES:
        tian_files(folder, "a1", code, crossovers[code], margins_a1[code], pole)
        tian_files(folder, "a2", code, 5e5, margins_a2[code])


def test_loop_figures_known_answer(tmp_path):
    loop_case(tmp_path, [40, 75, 70, 65], [80, 80, 80, 80], [60e3, 150e3, 180e3, 200e3])
    states = window()
    states[0] = state(o1=1.19)
    figures = smallsignal.loop_figures(tmp_path, states)
    assert figures["code"] == 2
    assert figures["regulates_c0"] == 0 and figures["regulates_c3"] == 1
    assert figures["pm_a1_c1_deg"] == pytest.approx(75.0, abs=0.01)
    assert figures["ugf_a1_c3_khz"] == pytest.approx(200.0, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(65.0, abs=0.01)
    assert figures["ugf_khz"] == pytest.approx(180.0, rel=1e-3)
    assert figures["ugf_min_khz"] == pytest.approx(150.0, rel=1e-3)
    assert figures["ugf_max_khz"] == pytest.approx(200.0, rel=1e-3)
    assert figures["gate_pole_c2_khz"] == pytest.approx(1500.0, rel=1e-2)
    assert figures["gate_pole_ratio"] == pytest.approx(7.5, rel=1e-2)


def test_loop_margin_is_the_worst_amplifier_either_way(tmp_path):
    loop_case(tmp_path, [70, 70, 58, 70], [80, 80, 80, 80], [1e5] * 4)
    assert smallsignal.loop_figures(tmp_path, window())["pm_deg"] == pytest.approx(58.0, abs=0.01)
    loop_case(tmp_path, [70, 70, 70, 70], [80, 57, 80, 80], [1e5] * 4)
    assert smallsignal.loop_figures(tmp_path, window())["pm_deg"] == pytest.approx(57.0, abs=0.01)


def test_loop_refuses_a_found_code_that_does_not_regulate(tmp_path):
    loop_case(tmp_path, [70] * 4, [80] * 4, [1e5] * 4)
    states = window()
    states[2] = state(a=0.40)
    with pytest.raises(RuntimeError):
        smallsignal.loop_figures(tmp_path, states)


def test_loop_refuses_a_missing_probe_run(tmp_path):
    loop_case(tmp_path, [70] * 4, [80] * 4, [1e5] * 4)
    (tmp_path / "tian_a2_c3_2.dat").unlink()
    with pytest.raises(OSError):
        smallsignal.loop_figures(tmp_path, window())


def test_corner_frequency_of_an_rc_pole():
    assert smallsignal.corner_frequency(FREQ, 1.0 / (1.0 + 1j * FREQ / 2e5)) == pytest.approx(2e5, rel=1e-2)
    with pytest.raises(ValueError):
        smallsignal.corner_frequency(FREQ, np.ones_like(FREQ))


# NOISE

def test_noise_refers_the_output_to_the_wanted_gain(tmp_path):
    freq = np.linspace(0.5e6, 3.5e6, 201)
    write(tmp_path / "gain.dat", ["frequency", "gainr", "gaini"], [freq, np.full(201, 0.3), np.full(201, -0.4)])
    write(tmp_path / "onoise.dat", ["frequency", "onoise_spectrum"], [freq, np.full(201, 10e-9)])
    figures = smallsignal.noise_figures(tmp_path)
    assert figures["vin_uvrms"] == pytest.approx(20e-9 * np.sqrt(2e6) * 1e6, rel=1e-6)
    assert figures["vin_2m_nv"] == pytest.approx(20.0, rel=1e-6)


def test_noise_refuses_a_missing_gain(tmp_path):
    freq = np.linspace(0.5e6, 3.5e6, 11)
    write(tmp_path / "onoise.dat", ["frequency", "onoise_spectrum"], [freq, np.full(11, 10e-9)])
    with pytest.raises(OSError):
        smallsignal.noise_figures(tmp_path)


# PROBES

def test_probes_go_after_each_amplifier_output():
    probed = smallsignal.with_probes(TUNE, smallsignal.subcircuit_ports(CELLS)).splitlines()
    assert probed[0] == "xa2 vdd vss s tap tian_a2 vbp vbn sasir_opamp"
    assert probed[1] == "vprobe_a2 tian_a2 m dc 0 ac 0"
    assert probed[2] == "iprobe_a2 0 tian_a2 dc 0 ac 0"
    assert probed[3] == "xa1 vdd vss a h tian_a1 vbp e1b e2b e3b sasir_loopamp"
    assert probed[4] == "vprobe_a1 tian_a1 o1 dc 0 ac 0"


def test_probes_need_both_amplifiers():
    with pytest.raises(RuntimeError):
        smallsignal.with_probes(TUNE.splitlines()[1], smallsignal.subcircuit_ports(CELLS))


def test_probes_refuse_an_instance_that_does_not_match_its_cell():
    tune = TUNE.replace("vbp e1b e2b e3b sasir_loopamp", "vbp e1b e2b sasir_loopamp")
    with pytest.raises(RuntimeError):
        smallsignal.with_probes(tune, smallsignal.subcircuit_ports(CELLS))
