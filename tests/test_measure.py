import os
import subprocess

import numpy as np
import pytest

from sasir import measure

HERE = os.path.dirname(__file__)
WANTED = (52e-6, 56e-6)
IMAGE = (58e-6, 62e-6)


def tones(time, amplitude, freqs, phase=0.0):
    return sum(amplitude * np.sin(2 * np.pi * f * time + phase + k) for k, f in enumerate(freqs))


def test_phasor_amplitude_and_phase():
    time = np.linspace(0, 10e-6, 20001)
    value = 3e-3 * np.cos(2 * np.pi * 2e6 * time + 0.4) + 0.2
    got = measure.phasors(time, value, [2e6, 1.5e6], 2e-6, 6e-6)
    assert abs(got[0]) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(got[0]) == pytest.approx(0.4, abs=1e-3)
    assert abs(got[1]) < 1e-7


def test_phasor_refuses_partial_periods():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(ValueError):
        measure.phasors(time, np.sin(time), [1.1e6], 2e-6, 6e-6)


def test_irr_known_answer():
    time = np.linspace(0, 62e-6, 62001)
    freqs = measure.TONES_HZ
    inputs = tones(time, 20e-3, freqs)
    swapped = time >= 57e-6
    output = np.where(swapped, tones(time, 0.01 * 0.5 * 20e-3, freqs), tones(time, 0.5 * 20e-3, freqs))
    figures = measure.irr_figures(time, output, inputs, WANTED, IMAGE)
    assert figures["irr_min_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["irr_2m_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["ripple_db"] == pytest.approx(0.0, abs=0.01)


def test_irr_sign_follows_the_windows():
    time = np.linspace(0, 62e-6, 62001)
    freqs = measure.TONES_HZ
    inputs = tones(time, 20e-3, freqs)
    output = np.where(time >= 57e-6, tones(time, 10e-3, freqs), tones(time, 0.1e-3, freqs))
    figures = measure.irr_figures(time, output, inputs, WANTED, IMAGE)
    assert figures["irr_min_db"] == pytest.approx(-40.0, abs=0.01)


def test_irr_picks_the_worst_tone():
    time = np.linspace(0, 62e-6, 62001)
    freqs = measure.TONES_HZ
    inputs = tones(time, 20e-3, freqs)
    image = [1e-4] * 9
    image[8] = 1e-3
    leak = sum(a * np.sin(2 * np.pi * f * time + k) for k, (a, f) in enumerate(zip(image, freqs)))
    output = np.where(time >= 57e-6, leak, tones(time, 20e-3, freqs))
    figures = measure.irr_figures(time, output, inputs, WANTED, IMAGE)
    assert figures["irr_min_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["irr_2m_db"] == pytest.approx(46.02, abs=0.01)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    value = 0.08 * (1 - np.exp(-time / 5e-6))
    assert measure.settle_time(time, value, 0.01, (90e-6, 100e-6)) == pytest.approx(5e-6 * np.log(100), rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 100e-6, 100001)
    value = np.ones_like(time)
    value[(time > 40e-6) & (time < 41e-6)] = 1.05
    assert measure.settle_time(time, value, 0.01, (90e-6, 100e-6)) == pytest.approx(41e-6, abs=2e-9)


def test_settle_time_refuses_an_empty_window():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        measure.settle_time(time, np.ones(11), 0.01, (20e-6, 30e-6))


def test_crossover_of_two_poles():
    freq = np.logspace(1, 8, 3501)
    loop = 100 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e6))
    ugf, margin = measure.crossover(freq, loop)
    exact = 99.5e3
    assert ugf == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(ugf / 1e6)) + 0.57, abs=0.3)


def test_crossover_refuses_a_loop_below_unity():
    freq = np.logspace(1, 8, 100)
    with pytest.raises(ValueError):
        measure.crossover(freq, 0.5 / (1 + 1j * freq / 1e3))


def test_tian_probe_on_a_known_loop(tmp_path):
    out = tmp_path / "tian.txt"
    env = dict(os.environ, TIAN_OUT=str(out))
    deck = os.path.join(HERE, "cases", "tian_loop.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=env, check=True, capture_output=True)
    columns = measure.read_wrdata(out)
    freq = columns["frequency"]
    v1 = columns["v1r"] + 1j * columns["v1i"]
    i1 = columns["i1r"] + 1j * columns["i1i"]
    v2 = columns["v2r"] + 1j * columns["v2i"]
    i2 = columns["i2r"] + 1j * columns["i2i"]
    loop = measure.tian_loop_gain(v1, i1, v2, i2)
    assert abs(loop[0]) == pytest.approx(1000 * 0.1 * 10 / 11, rel=0.01)
    ugf, margin = measure.crossover(freq, loop)
    assert ugf == pytest.approx(90.9e3, rel=0.02)
    assert margin == pytest.approx(85.3, abs=1.0)


def test_band_rms_of_white_noise():
    freq = np.logspace(5, 7, 201)
    assert measure.band_rms(freq, np.full(201, 10e-9), 1e6, 3e6) == pytest.approx(10e-9 * np.sqrt(2e6), rel=1e-6)


def test_band_rms_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        measure.band_rms(np.array([1e6, 2e6]), np.array([1e-9, 1e-9]), 1e6, 3e6)


def test_worst_in_both_orders():
    assert measure.worst([41.0, 38.5]) == 38.5
    assert measure.worst([38.5, 41.0]) == 38.5
    assert measure.worst([12.0, 30.0], lowest=False) == 30.0
    assert measure.worst([30.0, 12.0], lowest=False) == 30.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_read_wrdata_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    assert measure.read_wrdata(good)["v(a)"][1] == 2
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(ragged)
    text = tmp_path / "text.txt"
    text.write_text("time v(a)\n0 one\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(text)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt")


def test_period_average_removes_clock_ripple():
    time = np.linspace(0, 10e-6, 100001)
    value = 0.08 + 3e-3 * np.sin(2 * np.pi * 8e6 * time)
    grid, mean = measure.period_average(time, value, 125e-9)
    assert np.max(np.abs(mean - 0.08)) < 1e-6
    assert grid[0] == pytest.approx(125e-9, rel=0.01)


def test_period_average_keeps_a_step():
    time = np.linspace(0, 2e-6, 20001)
    value = np.where(time > 1e-6, 2.0, 1.0)
    grid, mean = measure.period_average(time, value, 125e-9)
    assert mean[grid < 0.9e-6].max() == pytest.approx(1.0)
    assert mean[grid > 1.2e-6].min() == pytest.approx(2.0)


def test_period_average_refuses_a_short_waveform():
    with pytest.raises(ValueError):
        measure.period_average(np.linspace(0, 100e-9, 11), np.ones(11), 125e-9)
