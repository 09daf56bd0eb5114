import numpy as np
import pytest

from sasir import pole


def test_notch_of_a_written_sweep(tmp_path):
    frequency = np.linspace(2.45e6, 3.15e6, 141)
    offset = (frequency - 2.7723e6) / 1e6
    image = offset + 0.05 * offset ** 2 + 0.002j
    rows = "".join(f" {f:.8e} {z.real:.8e} {z.imag:.8e}\n" for f, z in zip(frequency, image))
    (tmp_path / "image_case.dat").write_text(" frequency imager imagei\n" + rows)
    assert pole.read_notch(tmp_path, "case") == pytest.approx(2.7723e6, abs=200)


def test_notch_between_samples():
    frequency = np.linspace(2.45e6, 3.15e6, 141)
    for null in (2.7512e6, 2.7788e6, 2.9e6):
        assert pole.notch_frequency(frequency, frequency - null + 1e3j) == pytest.approx(null, abs=50)


def test_error_sign_and_size():
    assert pole.error_pct(2.77e6 * 1.01) == pytest.approx(1.0)
    assert pole.error_pct(2.77e6 * 0.98) == pytest.approx(-2.0)


def test_worst_keeps_sign_in_both_orders():
    assert pole.worst([0.3, -0.7]) == pytest.approx(-0.7)
    assert pole.worst([-0.7, 0.3]) == pytest.approx(-0.7)
    assert pole.worst([0.9, -0.2]) == pytest.approx(0.9)
    assert pole.worst([-0.2, 0.9]) == pytest.approx(0.9)


def test_bad_inputs_fail():
    frequency = np.linspace(2.45e6, 3.15e6, 141)
    with pytest.raises(ValueError):
        pole.notch_frequency(frequency, frequency - 2.0e6)  # null below the sweep
    with pytest.raises(ValueError):
        pole.notch_frequency(frequency, np.full(frequency.size, np.nan))
    with pytest.raises(ValueError):
        pole.notch_frequency(frequency[:3], frequency[:3])
    with pytest.raises(ValueError):
        pole.worst([])
    with pytest.raises(ValueError):
        pole.worst([0.1, float("nan")])


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "image_x.dat").write_text(" frequency imager imagei\n 2.5e6 0.1\n")
    with pytest.raises(ValueError):
        pole.read_notch(tmp_path, "x")
    with pytest.raises(FileNotFoundError):
        pole.read_notch(tmp_path, "missing")
