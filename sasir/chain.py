import numpy as np

# Each stage's capacitor joins input phase n + 1 to output phase n, so a sequence with
# x[n + 1] = step * x[n] passes (step = -j, Q lagging) or is nulled at the pole (step = +j).
WANTED = -1j
IMAGE = 1j

RESISTANCES = (16e3, 24e3, 36e3)
CAPACITANCES = (9.21e-12, 3.83e-12, 1.60e-12)


def _positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be finite and positive, got {values!r}")
    return values


def pole(resistance, capacitance):
    return 1 / (2 * np.pi * resistance * capacitance)


def stage(frequency, resistance, capacitance, step):
    """One phase's chain matrix, (x, i_in) = M (y, i_out), returned as M = N / scale.

    The scale is kept apart because it is zero at the pole for the image, where M is infinite.
    """
    frequency = _positive("frequency", frequency)
    _positive("resistance", resistance)
    _positive("capacitance", capacitance)
    if step not in (WANTED, IMAGE):
        raise ValueError(f"step must be WANTED or IMAGE, got {step!r}")

    conductance = 1 / resistance
    admittance = 2j * np.pi * frequency * capacitance
    direct = conductance + admittance
    across = conductance + admittance * step
    back = conductance + admittance / step

    numerator = np.empty(frequency.shape + (2, 2), dtype=complex)
    numerator[..., 0, 0] = direct
    numerator[..., 0, 1] = 1
    numerator[..., 1, 0] = direct**2 - back * across
    numerator[..., 1, 1] = direct
    return numerator, across


def series(frequency, resistance):
    """Chain matrix of a source resistance in each phase, in the same form."""
    frequency = _positive("frequency", frequency)
    numerator = np.zeros(frequency.shape + (2, 2), dtype=complex)
    numerator[..., 0, 0] = 1
    numerator[..., 0, 1] = resistance
    numerator[..., 1, 1] = 1
    return numerator, np.ones(frequency.shape, dtype=complex)


def cascade(stages):
    stages = list(stages)
    if not stages:
        raise ValueError("an empty cascade has no chain matrix")
    numerator, scale = stages[0]
    for next_numerator, next_scale in stages[1:]:
        numerator = numerator @ next_numerator
        scale = scale * next_scale
    return numerator, scale


def transfer(matrix, load=0.0):
    """Output over input voltage into a load admittance (per phase)."""
    numerator, scale = matrix
    return scale / (numerator[..., 0, 0] + numerator[..., 0, 1] * load)


def core(frequency, step, resistances=RESISTANCES, capacitances=CAPACITANCES, source=0.0):
    if len(resistances) != len(capacitances):
        raise ValueError("one resistance and one capacitance a stage")
    matrices = [stage(frequency, r, c, step) for r, c in zip(resistances, capacitances)]
    if source:
        matrices.insert(0, series(frequency, source))
    return cascade(matrices)


def image_ratio(frequency, resistances=RESISTANCES, capacitances=CAPACITANCES, source=0.0, load_capacitance=0.0):
    """Image over wanted output, complex. A single unloaded stage gives (fp - f)/(fp + f)."""
    frequency = _positive("frequency", frequency)
    load = 2j * np.pi * frequency * load_capacitance
    wanted = transfer(core(frequency, WANTED, resistances, capacitances, source), load)
    image = transfer(core(frequency, IMAGE, resistances, capacitances, source), load)
    return image / wanted


def rejection(frequency, **options):
    """Wanted over image amplitude, infinite at a pole."""
    with np.errstate(divide="ignore"):
        return 1 / np.abs(image_ratio(frequency, **options))


def decibels(amplitude_ratio):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude_ratio)


def quadrature_error(ratio):
    """Gain error e and phase error p of the I/Q pair that leaves the given image over wanted ratio."""
    pair = (1 - ratio) / (1 + ratio)
    return np.abs(pair) - 1, np.angle(pair)


def irr_from_error(gain_error, phase_error):
    """Image rejection as a power ratio from gain error e and phase error p (radians)."""
    gain = 1 + np.asarray(gain_error, dtype=float)
    cosine = np.cos(phase_error)
    with np.errstate(divide="ignore"):
        return (1 + 2 * gain * cosine + gain**2) / (1 - 2 * gain * cosine + gain**2)


def four_phase(frequency, step=WANTED, resistance_scales=None, capacitance_scales=None,
                resistances=RESISTANCES, capacitances=CAPACITANCES, load_capacitance=0.0):
    """Wanted and image parts of the output for a unit input sequence, by nodal analysis of all four phases.

    Each element can be scaled on its own. Scales are (stages, 4) arrays, phase order ip, qp, in, qn.
    """
    frequency = _positive("frequency", np.atleast_1d(frequency))
    stages = len(resistances)
    if len(capacitances) != stages:
        raise ValueError("one resistance and one capacitance a stage")
    _positive("resistances", resistances)
    _positive("capacitances", capacitances)
    ones = np.ones((stages, 4))
    resistance_scales = _positive("resistance scales", ones if resistance_scales is None else resistance_scales)
    capacitance_scales = _positive("capacitance scales", ones if capacitance_scales is None else capacitance_scales)
    if resistance_scales.shape != (stages, 4) or capacitance_scales.shape != (stages, 4):
        raise ValueError("scales must be one row of four phases a stage")

    if step not in (WANTED, IMAGE):
        raise ValueError(f"step must be WANTED or IMAGE, got {step!r}")
    omega = 2 * np.pi * frequency
    wanted = WANTED ** np.arange(4)
    inputs = step ** np.arange(4)
    count = 4 * stages
    matrix = np.zeros((frequency.size, count, count), dtype=complex)
    drive = np.zeros((frequency.size, count), dtype=complex)

    # STAMPS
    for stage_index in range(stages):
        for phase in range(4):
            out = 4 * stage_index + phase
            conductance = 1 / (resistances[stage_index] * resistance_scales[stage_index, phase])
            admittance = 1j * omega * capacitances[stage_index] * capacitance_scales[stage_index, phase]
            for source, value in ((phase, conductance), ((phase + 1) % 4, admittance)):
                matrix[:, out, out] += value
                if stage_index == 0:
                    drive[:, out] += value * inputs[source]
                else:
                    node = 4 * (stage_index - 1) + source
                    matrix[:, node, node] += value
                    matrix[:, out, node] -= value
                    matrix[:, node, out] -= value
            if stage_index == stages - 1:
                matrix[:, out, out] += 1j * omega * load_capacitance

    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    output = voltages[:, -4:]
    return output @ np.conj(wanted) / 4, output @ wanted / 4
