import numpy as np
import pytest

from sasir import smallsignal


def write(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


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


def test_probes_go_after_each_op_amp_output():
    tune = "xa2 vdd vss s tap m vbp vbn sasir_opamp\nxa1 vdd vss a h o1 vbp vbn sasir_opamp ; loop amplifier\n"
    probed = smallsignal.with_probes(tune).splitlines()
    assert probed[0] == "xa2 vdd vss s tap tian_a2 vbp vbn sasir_opamp"
    assert probed[1] == "vprobe_a2 tian_a2 m dc 0 ac 0"
    assert probed[2] == "iprobe_a2 0 tian_a2 dc 0 ac 0"
    assert probed[3] == "xa1 vdd vss a h tian_a1 vbp vbn sasir_opamp"
    assert probed[4] == "vprobe_a1 tian_a1 o1 dc 0 ac 0"


def test_probes_need_both_amplifiers():
    with pytest.raises(RuntimeError):
        smallsignal.with_probes("xa1 vdd vss a h o1 vbp vbn sasir_opamp\n")
