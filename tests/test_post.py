from pathlib import Path

import numpy as np
import pytest

from sasir import measure, post

VDD = 1.2
CASES = Path(__file__).parent / "cases"


def thermometer(time, steps):
    """e1..e3 for a code that takes each (time, code) of steps in turn, starting at 0."""
    code = np.zeros_like(time, dtype=int)
    for start, value in steps:
        code[time >= start] = value
    return {f"e{k}": np.where(code >= k, VDD, 0.0) for k in (1, 2, 3)}


def startup_columns(tau=5e-6, steps=((1.5e-6, 2),)):
    time = np.linspace(0, 60e-6, 12001)
    rising = 1 - np.exp(-time / tau)
    return {
        "time": time,
        "a": 0.31 + 0.08 * rising,
        "m": np.full_like(time, 0.31),
        "s": np.full_like(time, 0.35),
        "vtune": 0.82 * rising,
        **thermometer(time, steps),
        "ready": np.where(time > 40e-6, VDD, 0.0),
        "vdd_pin": np.full_like(time, VDD),
        "idd": np.full_like(time, 0.8e-3),
        "vref": 0.5 * (1 - np.exp(-time / 1e-6)),
        "a1_nmos": np.full_like(time, 0.69),
        "a1_pmos": np.full_like(time, 0.24),
        "a2_nmos": np.full_like(time, 0.15),
        "a2_pmos": np.full_like(time, -0.02),
    }


# START-UP

def test_startup_known_answers():
    figures = post.startup(startup_columns())
    assert figures["settle_us"] == pytest.approx(5 * np.log(100), rel=0.01)
    assert figures["bias_start_us"] == pytest.approx(np.log(20), rel=0.01)
    assert figures["idd_ma"] == pytest.approx(0.8)
    assert figures["ready_us"] == pytest.approx(40.0, abs=0.01)
    assert figures["code"] == 2
    assert figures["wrong_way_steps"] == 0
    assert figures["a_minus_m_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["centre_minus_s_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vtune_minus_a_v"] == pytest.approx(0.43, abs=1e-3)
    assert figures["a2_nmos_margin_mv"] == pytest.approx(150.0)
    assert figures["a2_pmos_margin_mv"] == pytest.approx(-20.0)


def test_startup_without_ready_has_no_ready_time():
    columns = startup_columns()
    columns["ready"] = np.zeros_like(columns["time"])
    assert np.isnan(post.startup(columns)["ready_us"])


def test_startup_counts_a_step_the_wrong_way():
    columns = startup_columns(steps=((1.5e-6, 2), (8e-6, 1), (16e-6, 2), (24e-6, 3)))
    figures = post.startup(columns)
    assert figures["code"] == 3
    assert figures["wrong_way_steps"] == 1


# WRONG-WAY STEPS

def test_wrong_way_steps_in_both_directions():
    assert post.wrong_way_steps([0, 0, 2, 2, 1, 1, 0]) == 0
    assert post.wrong_way_steps([0, 2, 3, 2, 1, 0]) == 1
    assert post.wrong_way_steps([0, 2, 1, 2, 3]) == 1
    assert post.wrong_way_steps([0, 2, 1, 0, 1, 2, 3]) == 2


def test_steps_before_the_reset_code_are_not_counted():
    # The logic's outputs sit at 0 until reset sets code 2, and a run that
    # ends at 0 must not count that first rise.
    assert post.code_steps([0, 0, 2, 1, 0]) == [2, 1, 0]
    assert post.wrong_way_steps([0, 0, 2, 1, 0]) == 0


def test_a_logic_that_never_starts_fails():
    with pytest.raises(ValueError):
        post.wrong_way_steps([0, 0, 1, 1])


def test_codes_from_the_thermometer_lines():
    time = np.linspace(0, 4e-6, 5)
    columns = thermometer(time, ((1e-6, 2), (2e-6, 3), (3e-6, 1)))
    assert list(post.codes(columns, VDD)) == [0, 2, 3, 1, 1]


def test_noise_on_the_lines_during_the_supply_ramp_is_no_step():
    columns = startup_columns()
    ramp = columns["time"] < 1e-6
    columns["vdd_pin"] = np.where(ramp, VDD * columns["time"] / 1e-6, VDD)
    columns["e3"] = np.where(ramp, 1e-3 * np.sin(2 * np.pi * columns["time"] / 50e-9), 0.0)
    assert post.startup(columns)["wrong_way_steps"] == 0


# WINDOWS AND SETTLING

def irr_columns(opening_us, tau=2e-6, rejection=0.01, step=0.5):
    time = np.linspace(0, (opening_us + 11) * 1e-6, 44001)
    freqs = measure.TONES_HZ
    wave = sum(np.sin(2 * np.pi * f * time + k) for k, f in enumerate(freqs))
    swapped = time >= (opening_us + 4) * 1e-6
    return {
        "time": time,
        "inputs": 20e-3 * wave,
        "output": np.where(swapped, rejection, 1.0) * 10e-3 * wave,
        "drop": 0.08 * (1 + step * np.exp(-time / tau)),
        "open_us": np.full_like(time, opening_us),
    }


def clock_ripple(time, depth=0.02):
    """Relative ripple of the switched-capacitor clock, with its second harmonic."""
    phase = 2 * np.pi * time / post.CLOCK_S
    return depth * (np.sin(phase) + 0.3 * np.cos(2 * phase + 0.5))


def write_columns(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_irr_windows_follow_the_opening():
    figures = post.irr(irr_columns(12.0))
    assert figures["irr_min_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gain_max_db"] == pytest.approx(-6.02, abs=0.01)
    assert figures["window_start_us"] == pytest.approx(12.0)
    assert figures["settle_us"] == pytest.approx(2 * np.log(50), rel=0.02)
    assert figures["window_margin_us"] == pytest.approx(12 - 2 * np.log(50), rel=0.02)


def test_irr_margin_goes_negative_when_the_loop_settles_late():
    figures = post.irr(irr_columns(10.0, tau=3e-6))
    # The final value is the image window's own mean, a little above the true one.
    final = 1 + 0.5 * 3 / 4 * (np.exp(-17 / 3) - np.exp(-21 / 3))
    expected = -3 * np.log((1.01 * final - 1) / 0.5)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.1)
    assert figures["window_margin_us"] == pytest.approx(10 - expected, abs=0.1)
    assert figures["window_margin_us"] < 0


def test_irr_settling_has_no_value_while_the_image_window_drifts():
    assert np.isnan(post.irr(irr_columns(12.0, tau=6e-6))["settle_us"])


def test_irr_drift_settling_known_answer():
    # Averaging over the clock period delays an exponential by half a period.
    columns = irr_columns(12.0, step=0.05)
    columns["drop"] *= 1 + clock_ripple(columns["time"])
    figures = post.irr(columns)
    fine = 2 * np.log(50) + 0.0625
    assert figures["settle_fine_us"] == pytest.approx(fine, abs=0.05)
    assert figures["window_fine_margin_us"] == pytest.approx(12 - fine, abs=0.05)
    assert figures["settle_us"] == pytest.approx(2 * np.log(5) + 0.0625, abs=0.05)


def test_irr_window_inside_the_drift_band_has_a_negative_margin():
    figures = post.irr(irr_columns(7.0, step=0.05))
    final = 1 + 0.05 * 2 / 4 * (np.exp(-14 / 2) - np.exp(-18 / 2))
    fine = 2 * np.log(0.05 / (1.001 * final - 1)) + 0.0625
    assert figures["window_margin_us"] > 3
    assert figures["window_fine_margin_us"] == pytest.approx(7 - fine, abs=0.02)
    assert figures["window_fine_margin_us"] < 0


def test_pole_drift_of_the_loop_alone():
    time = np.linspace(0, 60e-6, 120001)
    drop = 0.08 * (1 - 0.3 * np.exp(-time / 3e-6)) * (1 + clock_ripple(time))
    assert 1e6 * post.pole_drift(time, drop, post.STARTUP_FINAL_S) == pytest.approx(
        3 * np.log(300) + 0.0625, abs=0.05)
    assert 1e6 * post.pole_settle(time, drop, post.STARTUP_FINAL_S) == pytest.approx(
        3 * np.log(30) + 0.0625, abs=0.05)
    with pytest.raises(ValueError):
        post.pole_drift(time[time < 40e-6], drop[time < 40e-6], post.STARTUP_FINAL_S)


def test_drift_at_the_end_of_the_run_has_no_value_and_fails(tmp_path, monkeypatch):
    # A creep of 0.4% across the image window is flat enough for the 1% band, not for the drift band.
    columns = irr_columns(12.0, step=0.05)
    time = columns["time"]
    columns["drop"] *= 1 + 0.004 * np.clip((time - 18e-6) / 4e-6, 0, None)
    figures = post.irr(columns)
    assert np.isfinite(figures["settle_us"]) and figures["window_margin_us"] > 0
    assert np.isnan(figures["settle_fine_us"])
    assert np.isnan(figures["window_fine_margin_us"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_columns(tmp_path / "irr.dat", columns)
    (tmp_path / "run.log").write_text(LOG)
    assert post.main(["post", "irr"]) == 1


@pytest.mark.parametrize("case", ["irr_garbled.dat", "irr_ragged.dat", "irr_without_drop.dat", "irr_short.dat"])
def test_irr_refuses_a_garbled_or_incomplete_file(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "irr.dat").write_text((CASES / case).read_text())
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises((ValueError, KeyError)):
        post.main(["post", "irr"])


def test_irr_refuses_an_opening_that_moves():
    columns = irr_columns(12.0)
    columns["open_us"][-1] = 13.0
    with pytest.raises(ValueError):
        post.irr(columns)


def test_psrr_known_answer_sign_and_window():
    time = np.linspace(0, 17e-6, 34001)
    supply = 1.2 + 20e-3 * np.sin(2 * np.pi * 2.2e6 * time)
    drop = 0.08 * (1 + 0.5 * np.exp(-time / 1e-6))
    opening = np.full_like(time, 12.0)
    quiet = {"time": time, "supply": supply, "drop": drop, "open_us": opening,
             "output": 0.2e-3 * np.sin(2 * np.pi * 2.2e6 * time + 1)}
    figures = post.psrr(quiet)
    assert figures["psrr_db"] == pytest.approx(40.0, abs=0.01)
    # The ripple's period is averaged out after the clock's, a delay of about 0.29 us.
    assert figures["window_margin_us"] == pytest.approx(12 - np.log(50) - 0.29, abs=0.05)
    assert figures["window_fine_margin_us"] == pytest.approx(12 - np.log(500) - 0.29, abs=0.05)
    rippled = dict(quiet, drop=drop * (1 + 0.007 * np.sin(2 * np.pi * 2.2e6 * time) + clock_ripple(time)))
    assert post.psrr(rippled)["window_margin_us"] == pytest.approx(figures["window_margin_us"], abs=0.05)
    assert post.psrr(rippled)["window_fine_margin_us"] == pytest.approx(figures["window_fine_margin_us"], abs=0.05)
    loud = dict(quiet, output=40e-3 * np.sin(2 * np.pi * 2.2e6 * time))
    assert post.psrr(loud)["psrr_db"] == pytest.approx(-6.02, abs=0.01)


# CLOCK STOP

def clockstop_columns(ready, tau=4e-6):
    time = np.linspace(0, 103e-6, 20601)
    drop = 0.08 * np.ones_like(time)
    back = time >= 48e-6
    drop[back] = 0.08 * (1 + 0.2 * np.exp(-(time[back] - 48e-6) / tau))
    return {"time": time, "a": 0.31 + drop, "m": np.full_like(time, 0.31), "ready": ready(time),
            "vdd_pin": np.full_like(time, VDD)}


def test_clockstop_sees_ready_fall_and_the_retune():
    figures = post.clockstop(clockstop_columns(
        lambda t: np.where((t > 25e-6) & (t < 29e-6) | (t > 78e-6), VDD, 0.0)))
    assert figures["ready_before"] == 1
    assert figures["ready_fell"] == 1
    assert figures["resettle_us"] == pytest.approx(4 * np.log(20), rel=0.02)
    assert figures["ready_again_us"] == pytest.approx(30.0, abs=0.01)


def test_clockstop_ready_that_never_falls():
    figures = post.clockstop(clockstop_columns(lambda t: np.where(t > 25e-6, VDD, 0.0)))
    assert figures["ready_fell"] == 0


def test_clockstop_ready_that_never_rose_does_not_count_as_falling():
    figures = post.clockstop(clockstop_columns(lambda t: np.where(t > 78e-6, VDD, 0.0)))
    assert figures["ready_before"] == 0
    assert figures["ready_fell"] == 0


def test_clockstop_retune_still_moving_at_the_end_has_no_value():
    columns = clockstop_columns(lambda t: np.where(t > 25e-6, VDD, 0.0))
    late = columns["time"] > 95e-6
    columns["a"][late] += 0.08 * 0.005e6 * (columns["time"][late] - 95e-6)
    assert np.isnan(post.clockstop(columns)["resettle_us"])


def test_clockstop_retune_that_ends_in_the_final_window_has_no_value():
    columns = clockstop_columns(lambda t: np.where(t > 25e-6, VDD, 0.0))
    columns["a"][np.abs(columns["time"] - 98.5e-6) < 0.2e-6] += 0.01
    assert np.isnan(post.clockstop(columns)["resettle_us"])


# CPU TIME AND THE COMMAND LINE

LOG = """Total analysis time (seconds) = 250.1
ngspice CPU time (seconds) = 241.5
Note: Simulation executed from .control section
"""


def test_cpu_time_from_the_log():
    assert post.cpu_seconds(LOG) == pytest.approx(241.5)
    assert post.cpu_seconds(LOG + "ngspice CPU time (seconds) = 250.25\n") == pytest.approx(250.25)


def test_cpu_time_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        post.cpu_seconds("Note: Simulation executed from .control section\n")
    with pytest.raises(ValueError):
        post.cpu_seconds("Total analysis time (seconds) = 250.1\n")
    with pytest.raises(ValueError):
        post.cpu_seconds("ngspice CPU time (seconds) = fast\n")


def test_main_prints_the_cpu_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = startup_columns()
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(tmp_path / "startup.dat", rows, header=" ".join(names), comments="")
    (tmp_path / "run.log").write_text(LOG)
    assert post.main(["post", "startup"]) == 0
    printed = capsys.readouterr().out
    assert "cpu_s = 241.5" in printed
    assert "wrong_way_steps = 0" in printed


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main(["post", "irr"])
    assert post.main(["post", "nothing"]) == 2


def test_main_fails_without_the_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = startup_columns()
    names = list(columns)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([columns[n] for n in names]),
               header=" ".join(names), comments="")
    (tmp_path / "run.log").write_text("no timing here\n")
    with pytest.raises(ValueError):
        post.main(["post", "startup"])
