import numpy as np
import pytest

from sasir import chain

R1, C1 = 16e3, 9.21e-12


def single(frequency):
    return chain.image_ratio(np.asarray(frequency, dtype=float), [R1], [C1])


def test_single_stage_ratio_is_signed_pole_distance():
    fp = chain.pole(R1, C1)
    frequency = np.array([0.3, 0.7, 1.3, 2.0, 3.5]) * fp
    expected = (fp - frequency) / (fp + frequency)
    assert np.allclose(single(frequency), expected, rtol=1e-9, atol=1e-12)


def test_single_stage_rejection_is_infinite_at_the_pole():
    fp = chain.pole(R1, C1)
    assert np.isinf(chain.rejection(np.array([fp]), resistances=[R1], capacitances=[C1]))[0]
    assert np.isfinite(chain.rejection(np.array([1.01 * fp]), resistances=[R1], capacitances=[C1]))[0]


def test_wanted_sequence_passes_and_image_is_rejected():
    frequency = np.array([2e6])
    wanted = chain.transfer(chain.core(frequency, chain.WANTED))
    image = chain.transfer(chain.core(frequency, chain.IMAGE))
    assert np.abs(wanted)[0] > 0.9
    assert np.abs(image)[0] < 0.01


def test_quadrature_error_of_one_stage_is_gain_only():
    fp = chain.pole(R1, C1)
    frequency = np.array([0.5, 1.5, 2.5]) * fp
    gain, phase = chain.quadrature_error(single(frequency))
    assert np.allclose(gain, frequency / fp - 1)
    assert np.allclose(phase, 0, atol=1e-12)


def test_irr_formula_matches_chain_matrix():
    fp = chain.pole(R1, C1)
    frequency = np.array([0.4, 0.9, 1.7]) * fp
    ratio = single(frequency)
    gain, phase = chain.quadrature_error(ratio)
    assert np.allclose(chain.irr_from_error(gain, phase), 1 / np.abs(ratio) ** 2)


def test_irr_formula_known_values():
    # 1% gain error alone gives 46.0 dB, 1 degree of phase alone 41.18 dB
    assert 10 * np.log10(chain.irr_from_error(0.01, 0.0)) == pytest.approx(46.06, abs=0.01)
    assert 10 * np.log10(chain.irr_from_error(0.0, np.radians(1))) == pytest.approx(41.18, abs=0.01)


def test_three_stage_cascade_nulls_at_each_pole():
    poles = [chain.pole(r, c) for r, c in zip(chain.RESISTANCES, chain.CAPACITANCES)]
    ratio = chain.image_ratio(np.array(poles), load_capacitance=0.1e-12, source=1e3)
    assert np.allclose(ratio, 0, atol=1e-12)


@pytest.mark.parametrize("resistances, capacitances", [
    ([16e3, -24e3], [9.21e-12, 3.83e-12]),
    ([16e3, 24e3], [9.21e-12]),
    ([16e3], [float("nan")]),
    ([], []),
])
def test_garbled_core_fails(resistances, capacitances):
    with pytest.raises(ValueError):
        chain.image_ratio(np.array([2e6]), resistances, capacitances)


def test_garbled_frequency_and_sequence_fail():
    with pytest.raises(ValueError):
        chain.image_ratio(np.array([-2e6]))
    with pytest.raises(ValueError):
        chain.stage(np.array([2e6]), R1, C1, 1j * 2)


def test_four_phase_agrees_with_chain_matrix():
    frequency = np.array([1e6, 2e6, 3e6])
    wanted, leak = chain.four_phase(frequency, chain.WANTED, load_capacitance=0.1e-12)
    leak_back, image = chain.four_phase(frequency, chain.IMAGE, load_capacitance=0.1e-12)
    assert np.allclose(image / wanted, chain.image_ratio(frequency, load_capacitance=0.1e-12), rtol=1e-6)
    assert np.allclose(leak, 0, atol=1e-12) and np.allclose(leak_back, 0, atol=1e-12)


def test_four_phase_single_phase_error_in_both_orders():
    # the image from one phase's error does not depend on which phase carries it
    frequency = np.array([2e6])
    ratios = []
    for phase in range(4):
        scales = np.ones((3, 4))
        scales[2, phase] = 1.01
        wanted, image = chain.four_phase(frequency, resistance_scales=scales)
        ratios.append(abs(image / wanted)[0])
    assert np.allclose(ratios, ratios[0], rtol=1e-6)
    assert 0.001 < ratios[0] < 0.01


def test_four_phase_garbled_scales_fail():
    with pytest.raises(ValueError):
        chain.four_phase(np.array([2e6]), resistance_scales=np.ones((2, 4)))
    with pytest.raises(ValueError):
        chain.four_phase(np.array([2e6]), capacitance_scales=-np.ones((3, 4)))
