import numpy as np
import pytest

from sasir import budget


@pytest.mark.parametrize("ratio, hold", [(5, 0.0), (20, 0.0), (20, 3.0), (50, 1.0)])
def test_charge_sharing_formula_matches_time_steps(ratio, hold):
    mean, held = budget.charge_sharing_steps(ratio, hold_ratio=hold)
    formula = budget.charge_sharing_error(ratio, hold_ratio=hold)
    assert formula > 0
    assert mean == pytest.approx(formula, rel=1e-3)
    assert abs(held) < 1e-9


def test_charge_sharing_at_twenty():
    # the mean of B lies above its end-of-phi1 value
    assert budget.charge_sharing_error(20) == pytest.approx(0.0126, abs=0.0002)


def test_charge_sharing_falls_with_smoothing_capacitor():
    errors = budget.charge_sharing_error(np.array([10.0, 20.0, 40.0]))
    assert errors[0] > errors[1] > errors[2] > 0


@pytest.mark.parametrize("ratio", [0.0, -20.0, float("nan")])
def test_charge_sharing_garbled_ratio_fails(ratio):
    with pytest.raises(ValueError):
        budget.charge_sharing_error(ratio)


def test_ideal_core_figures():
    frequency = budget.band_frequencies(1e6, 3e6)
    product = 20 * np.log10(budget.single_stage_product(frequency, budget.PLAN_POLES))
    centre = 20 * np.log10(budget.single_stage_product(np.array([2e6]), budget.PLAN_POLES))[0]
    assert product.min() == pytest.approx(46.0, abs=0.05)
    assert centre == pytest.approx(49.1, abs=0.05)


def test_pole_error_cost_takes_the_worse_sign():
    frequency = budget.band_frequencies(1e6, 3e6)
    plus = 20 * np.log10(1 / np.abs(budget.loaded_ratio(frequency, 1.022))).min()
    minus = 20 * np.log10(1 / np.abs(budget.loaded_ratio(frequency, 0.978))).min()
    assert budget.pole_error_cost(frequency, 0.022) == pytest.approx(min(plus, minus))
    assert budget.pole_error_cost(frequency, 0.022) == pytest.approx(budget.pole_error_cost(frequency, -0.022))


def test_loop_parts():
    random, systematic = budget.loop_error()
    assert random == pytest.approx(0.0114, abs=0.0001)
    assert systematic == pytest.approx(0.011)


def test_last_stage_image_is_a_quarter_of_its_rc_error():
    sigmas = [{"resistor": 0.0}, {"resistor": 0.0}, {"resistor": 0.01 / budget.SIGMAS}]
    frequency = np.array([budget.chain.pole(budget.chain.RESISTANCES[2], budget.chain.CAPACITANCES[2])])
    _, total = budget.random_image(frequency, sigmas)
    assert total[0] == pytest.approx(0.0025, rel=0.01)


@pytest.mark.parametrize("band", ["3e6,1e6", "1e6", "one,three", "-1e6,3e6"])
def test_garbled_band_fails(band):
    with pytest.raises(SystemExit) as stop:
        budget.main(["--no-corners", "--band", band])
    assert stop.value.code != 0
