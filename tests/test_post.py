import numpy as np
import pytest

from sasir import post


def startup_columns(tau=5e-6, vdd=1.2):
    time = np.linspace(0, 100e-6, 20001)
    rising = 1 - np.exp(-time / tau)
    return {
        "time": time,
        "a": 0.31 + 0.08 * rising,
        "m": np.full_like(time, 0.31),
        "s": np.full_like(time, 0.35),
        "vtune": 0.82 * rising,
        "e1": np.full_like(time, vdd),
        "e2": np.full_like(time, vdd),
        "e3": np.zeros_like(time),
        "ready": np.where(time > 40e-6, vdd, 0.0),
        "vdd_pin": np.full_like(time, vdd),
        "idd": np.full_like(time, 0.8e-3),
        "vref": 0.5 * (1 - np.exp(-time / 1e-6)),
        "a1_nmos": np.full_like(time, 0.69),
        "a1_pmos": np.full_like(time, 0.24),
        "a2_nmos": np.full_like(time, 0.15),
        "a2_pmos": np.full_like(time, -0.02),
    }


def test_startup_known_answers():
    figures = post.startup(startup_columns())
    assert figures["settle_us"] == pytest.approx(5 * np.log(100), rel=0.01)
    assert figures["bias_start_us"] == pytest.approx(np.log(20), rel=0.01)
    assert figures["idd_ma"] == pytest.approx(0.8)
    assert figures["ready_us"] == pytest.approx(40.0, abs=0.01)
    assert figures["code"] == 2
    assert figures["a_minus_m_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["centre_minus_s_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["vtune_minus_a_v"] == pytest.approx(0.43, abs=1e-3)
    assert figures["a2_nmos_margin_mv"] == pytest.approx(150.0)
    assert figures["a2_pmos_margin_mv"] == pytest.approx(-20.0)


def test_startup_without_ready_has_no_ready_time():
    columns = startup_columns()
    columns["ready"] = np.zeros_like(columns["time"])
    assert np.isnan(post.startup(columns)["ready_us"])


def test_psrr_known_answer_and_sign():
    time = np.linspace(0, 60e-6, 60001)
    supply = 1.2 + 20e-3 * np.sin(2 * np.pi * 2.2e6 * time)
    quiet = {"time": time, "supply": supply, "output": 0.2e-3 * np.sin(2 * np.pi * 2.2e6 * time + 1)}
    assert post.psrr(quiet)["psrr_db"] == pytest.approx(40.0, abs=0.01)
    loud = {"time": time, "supply": supply, "output": 40e-3 * np.sin(2 * np.pi * 2.2e6 * time)}
    assert post.psrr(loud)["psrr_db"] == pytest.approx(-6.02, abs=0.01)


def test_clockstop_sees_ready_fall_and_the_retune():
    time = np.linspace(0, 140e-6, 28001)
    vdd = 1.2
    drop = 0.08 * np.ones_like(time)
    back = time >= 80e-6
    drop[back] = 0.08 * (1 + 0.2 * np.exp(-(time[back] - 80e-6) / 4e-6))
    ready = np.where((time > 40e-6) & (time < 62e-6) | (time > 110e-6), vdd, 0.0)
    columns = {"time": time, "a": 0.31 + drop, "m": np.full_like(time, 0.31), "ready": ready,
               "vdd_pin": np.full_like(time, vdd)}
    figures = post.clockstop(columns)
    assert figures["ready_fell"] == 1
    assert figures["resettle_us"] == pytest.approx(4 * np.log(20), rel=0.02)
    assert figures["ready_again_us"] == pytest.approx(30.0, abs=0.01)


def test_clockstop_ready_that_never_falls():
    time = np.linspace(0, 140e-6, 2801)
    columns = {"time": time, "a": np.full_like(time, 0.39), "m": np.full_like(time, 0.31),
               "ready": np.full_like(time, 1.2), "vdd_pin": np.full_like(time, 1.2)}
    assert post.clockstop(columns)["ready_fell"] == 0


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main(["post", "irr"])
    assert post.main(["post", "nothing"]) == 2
