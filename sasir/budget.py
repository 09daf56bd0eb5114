import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from sasir import chain, kit

LOAD = 0.1e-12
PLAN_POLES = (1.08e6, 1.73e6, 2.77e6)
POLE_ERRORS = (0.022, 0.03)

# DEVICES
SEGMENT = (2.0, 22.94)  # rppd width and length, um
SEGMENTS = (8, 12, 18)
FINGER = (0.17, 4.0)  # triode finger width and length, um
FINGERS = (3, 1, 2)  # fingers a unit, per stage
STACK = (2, 1, 3)  # devices in series, per stage
UNITS_ON = (1, 1, 2)  # code 2
CAPACITOR_SIDES = ((55.355, 2), (50.475, 1), (32.41, 1))  # side in um, instances
TRIODE_SHARE = 1 / 3
OVERDRIVE = 0.21  # triode table at tt, L 4u, vtune 0.824 V, source 0.35 V

# MATCHING
RPPD_MATCHING = 0.015  # um, sigma dR/R = k / sqrt(area)
CMIM_MATCHING = 0.01  # sigma dC/C = k / sqrt(area in um2)
VTH_MATCHING = 3.9e-3  # V um
BETA_MATCHING = 0.005  # um
WIDTH_SIGMA = 0.004  # um, each device
SIGMAS = 3

# TUNING LOOP, 3 SIGMA OR WORST
LOOP_RANDOM = {
    "I0 mismatch between the two branches": 0.006,
    "A1 offset over a 60 mV drop": 0.0075,
    "A2 offset as a shift of the replica's centre": 0.001,
    "replica against the filter resistors": 0.006,
}
LOOP_SYSTEMATIC = {
    "hold and switch charge injection": 0.003,
    "C_sc against the filter capacitors": 0.003,
    "triode curvature, replica drop against zero bias": 0.003,
    "hold residual and finite A1 gain": 0.002,
}

# SWITCHED CAPACITOR TIMING
PHI1_FRACTION = 0.25  # phi1 then gap, phi2, gap, each 31.25 ns at 8 MHz

# PASSIVE CORNERS
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40, 27, 125)


def band_frequencies(low, high, count=2001):
    if not (0 < low < high) or not math.isfinite(high):
        raise ValueError(f"band must be 0 < low < high, got {low}, {high}")
    return np.linspace(low, high, count)


def single_stage_product(frequency, poles=None):
    """Rejection as the product of unloaded single stages, (fp + f)/|fp - f| each."""
    if poles is None:
        poles = [chain.pole(r, c) for r, c in zip(chain.RESISTANCES, chain.CAPACITANCES)]
    product = np.ones_like(frequency)
    for fp in poles:
        with np.errstate(divide="ignore"):
            product = product * (fp + frequency) / np.abs(fp - frequency)
    return product


def loaded_ratio(frequency, scale=1.0, stages=slice(None)):
    resistances = [r * scale for r in chain.RESISTANCES][stages]
    capacitances = list(chain.CAPACITANCES)[stages]
    return chain.image_ratio(frequency, resistances, capacitances, load_capacitance=LOAD)


def pole_error_cost(frequency, error):
    """Worst band minimum in dB with every RC product moved by +error or -error."""
    return min(chain.decibels(1 / np.abs(loaded_ratio(frequency, 1 + sign * error))).min() for sign in (1, -1))


# STAGE ERRORS

def stage_errors(frequency):
    """Gain and phase error each stage leaves on its own, from its chain matrix."""
    rows = []
    for resistance, capacitance in zip(chain.RESISTANCES, chain.CAPACITANCES):
        ratio = chain.image_ratio(frequency, [resistance], [capacitance])
        rows.append(chain.quadrature_error(ratio))
    return rows


def element_sigmas():
    """One phase's relative RC sigma per stage, split by element."""
    table = []
    for index in range(3):
        segment_area = SEGMENT[0] * SEGMENT[1]
        rppd = RPPD_MATCHING / math.sqrt(segment_area) / math.sqrt(SEGMENTS[index])

        side, count = CAPACITOR_SIDES[index]
        capacitor = CMIM_MATCHING / math.sqrt(count * side * side)

        # a bit is STACK devices in series, and the bits on add by their units
        variance = 0.0
        for units in UNITS_ON:
            width = units * FINGERS[index] * FINGER[0]
            area = width * FINGER[1]
            device = (VTH_MATCHING / OVERDRIVE) ** 2 / area + BETA_MATCHING**2 / area + (WIDTH_SIGMA / width) ** 2
            variance += (units / sum(UNITS_ON)) ** 2 * device / STACK[index]
        triode = math.sqrt(variance)

        table.append({
            "resistor": (1 - TRIODE_SHARE) * rppd,
            "capacitor": capacitor,
            "triode": TRIODE_SHARE * triode,
        })
    return table


def random_image(frequency, sigmas=None, step=1e-4):
    """Image over wanted amplitude at SIGMAS sigma, per element kind and in total.

    Each element of each phase is moved on its own in a nodal solution of the whole core,
    and the phases add in root-sum-square.
    """
    sigmas = element_sigmas() if sigmas is None else sigmas
    frequency = np.atleast_1d(frequency)
    def ratio(**scales):
        wanted, image = chain.four_phase(frequency, load_capacitance=LOAD, **scales)
        return image / wanted

    base = ratio()
    parts = {}
    for stage, stage_sigmas in enumerate(sigmas):
        for kind, sigma in stage_sigmas.items():
            for phase in range(4):
                scales = np.ones((3, 4))
                scales[stage, phase] += step
                if kind == "capacitor":
                    moved = ratio(capacitance_scales=scales)
                else:
                    moved = ratio(resistance_scales=scales)
                slope = np.abs(moved - base) / step
                parts[kind] = parts.get(kind, 0) + (SIGMAS * sigma * slope) ** 2
    parts = {kind: np.sqrt(value) for kind, value in parts.items()}
    total = np.sqrt(sum(value**2 for value in parts.values()))
    return parts, total


def loop_error():
    random = math.sqrt(sum(value**2 for value in LOOP_RANDOM.values()))
    systematic = sum(LOOP_SYSTEMATIC.values())
    return random, systematic


# SWITCHED-CAPACITOR CHARGE SHARING

def charge_sharing_error(ratio, hold_ratio=0.0, phi1=PHI1_FRACTION):
    """Relative error of mean(V_B - V_M) against its end-of-phi1 value, for C_B = ratio * C_sc.

    B ramps on C_B + C_sc + C_H during phi1 and on C_B alone for the rest of the period.
    """
    ratio = np.asarray(ratio, dtype=float)
    if np.any(~np.isfinite(ratio)) or np.any(ratio <= 0) or hold_ratio < 0 or not 0 < phi1 < 1:
        raise ValueError("ratios must be positive and phi1 a fraction of the period")
    rest = 1 - phi1
    return 0.5 * (rest**2 / ratio - phi1**2 / (ratio + 1 + hold_ratio))


def charge_sharing_steps(ratio, hold_ratio=0.0, phi1=PHI1_FRACTION, cycles=None, steps=256):
    """Time-step model of B, C_sc and C_H against M, with I0 = C_sc = period = 1.

    Returns the relative error of the mean of B over the last period, and that of the held value.
    """
    if not ratio > 0 or hold_ratio < 0 or not 0 < phi1 < 1:
        raise ValueError("ratios must be positive and phi1 a fraction of the period")
    cycles = cycles or int(60 * (ratio + 2))
    bottom, switched, hold = ratio, 1.0, hold_ratio
    time = np.linspace(0, 1, steps + 1)
    closing = int(round(phi1 * steps))
    if not np.isclose(time[closing], phi1):
        raise ValueError("steps must place a sample at the end of phi1")
    capacitance = np.where(np.arange(steps) < closing, bottom + switched + hold, bottom)
    v_b = v_sc = v_h = 0.0

    for cycle in range(cycles):
        # phi1 opens: C_sc and C_H share charge with B
        start = (bottom * v_b + switched * v_sc + hold * v_h) / (bottom + switched + hold)
        trace = start + np.concatenate(([0.0], np.cumsum(np.diff(time) / capacitance)))

        # phi1 closes: C_sc and C_H keep B, then phi2 empties C_sc into M
        v_h = trace[closing]
        v_sc = 0.0
        v_b = trace[-1]

    mean = np.sum(0.5 * (trace[1:] + trace[:-1]) * np.diff(time))
    ideal = 1.0  # I0 / (f C_sc)
    return (mean - v_h) / v_h, (v_h - ideal) / ideal


# RPPD-ONLY RC AT THE PASSIVE CORNERS

def rppd_deck():
    stage = 0
    segments = SEGMENTS[stage]
    lines = ["vtop s0 0 0.36", "vbottom s%d 0 0.35" % segments]
    for index in range(segments):
        lines.append(f"xr{index} s{index} s{index + 1} 0 rppd w={SEGMENT[0]}u l={SEGMENT[1]}u")
    side, count = CAPACITOR_SIDES[stage]
    lines.append("vcap p 0 dc 0 ac 1")
    for index in range(count):
        lines.append(f"xc{index} p 0 cap_cmim w={side}u l={side}u")
    lines += [
        ".control",
        "op",
        "let string = -0.01 / vtop#branch",
        "print string",
        "ac lin 1 1meg 1meg",
        "let capacitance = -imag(vcap#branch) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rppd_corners(folder):
    """rppd-only RC of stage 1 over its target, triode off, at each passive corner and temperature."""
    target = chain.RESISTANCES[0] * chain.CAPACITANCES[0]
    rows = []
    for passive in PASSIVE_CORNERS:
        for temperature in TEMPERATURES:
            temp = f"m{-temperature}" if temperature < 0 else f"{temperature}"
            name = f"tt_1v20_{temp}_r{passive}_c{passive}"
            log = kit.run(kit.header(name) + rppd_deck(), Path(folder, name).resolve(), title=f"rppd {name}")
            values = {}
            for key in ("string", "capacitance"):
                match = re.search(rf"^{key} = (\S+)", log, re.MULTILINE)
                if not match:
                    raise RuntimeError(f"no {key} in the {name} run")
                values[key] = float(match.group(1))
            rows.append((passive, temperature, values["string"], values["capacitance"],
                         values["string"] * values["capacitance"] / target))
    return rows


# REPORT

def report(low=1e6, high=3e6, folder=None):
    frequency = band_frequencies(low, high)
    marks = np.array([1e6, 2e6, 3e6])
    centre = np.array([2e6])
    out = []

    out.append("IDEAL CORE")
    for label, poles in (("single stages, 1.08/1.73/2.77", PLAN_POLES), ("single stages, 9.21/3.83/1.60 pF", None)):
        product = chain.decibels(single_stage_product(frequency, poles))
        product_centre = chain.decibels(single_stage_product(centre, poles))[0]
        out.append(f"  {label:<30} min {product.min():5.1f} dB   2 MHz {product_centre:5.1f} dB")
    loaded = chain.decibels(1 / np.abs(loaded_ratio(frequency)))
    out.append(f"  cascade, 0.1 pF loads          min {loaded.min():5.1f} dB   2 MHz {chain.decibels(1 / np.abs(loaded_ratio(centre)))[0]:5.1f} dB")
    for error in POLE_ERRORS:
        worst = pole_error_cost(frequency, error)
        out.append(f"  common pole error {100 * error:.1f}%         min {worst:5.1f} dB   cost {loaded.min() - worst:4.1f} dB")

    out.append("")
    out.append("STAGE ERRORS (one phase's chain matrix, unloaded)")
    out.append("  stage  pole MHz   f MHz   gain error   phase deg   irr dB")
    for index, (gain, phase) in enumerate(stage_errors(marks)):
        fp = chain.pole(chain.RESISTANCES[index], chain.CAPACITANCES[index]) / 1e6
        for n, f in enumerate(marks):
            irr = 10 * np.log10(chain.irr_from_error(gain[n], phase[n]))
            out.append(f"  {index + 1:5d}  {fp:8.2f}  {f / 1e6:6.1f}  {gain[n]:+10.3f}  {round(np.degrees(phase[n]), 2) + 0.0:10.2f}  {irr:7.1f}")

    out.append("")
    out.append(f"RANDOM ELEMENT ERROR ({SIGMAS} sigma, one phase's RC)")
    sigmas = element_sigmas()
    out.append("  stage   resistor   capacitor   triode")
    for index, row in enumerate(sigmas):
        out.append(f"  {index + 1:5d}  {100 * SIGMAS * row['resistor']:7.3f}%  {100 * SIGMAS * row['capacitor']:8.3f}%  {100 * SIGMAS * row['triode']:6.3f}%")
    coarse = band_frequencies(low, high, 201)
    parts, total = random_image(coarse, sigmas)
    parts_centre, total_centre = random_image(centre, sigmas)
    for kind in parts:
        out.append(f"  image from {kind:<10}  2 MHz {chain.decibels(parts_centre[kind])[0]:6.1f} dBc   worst {chain.decibels(parts[kind]).max():6.1f} dBc")
    out.append(f"  image, all elements    2 MHz {chain.decibels(total_centre)[0]:6.1f} dBc   worst {chain.decibels(total).max():6.1f} dBc")

    out.append("")
    out.append("TUNING LOOP (error in the RC product)")
    random, systematic = loop_error()
    for name, value in LOOP_RANDOM.items():
        out.append(f"  random      {100 * value:4.2f}%  {name}")
    out.append(f"  random part, root-sum-square      {100 * random:4.2f}%")
    for name, value in LOOP_SYSTEMATIC.items():
        out.append(f"  systematic  {100 * value:4.2f}%  {name}")
    out.append(f"  systematic part, summed           {100 * systematic:4.2f}%")
    out.append(f"  total                             {100 * (random + systematic):4.2f}%")

    out.append("")
    out.append("WHOLE CORE, LOOP ERROR AT ITS TOTAL PLUS RANDOM ELEMENTS ADDED IN AMPLITUDE")
    loop = random + systematic
    spread = np.interp(frequency, coarse, total)
    worst_band = min(np.min(1 / (np.abs(loaded_ratio(frequency, 1 + s * loop)) + spread)) for s in (1, -1))
    worst_centre = min((1 / (np.abs(loaded_ratio(centre, 1 + s * loop)) + total_centre))[0] for s in (1, -1))
    out.append(f"  min {chain.decibels(worst_band):5.1f} dB   2 MHz {chain.decibels(worst_centre):5.1f} dB")

    out.append("")
    out.append("SWITCHED-CAPACITOR CHARGE SHARING (mean of B - M over its end-of-phi1 value)")
    for ratio in (5, 10, 20, 50):
        mean, held = charge_sharing_steps(ratio)
        out.append(f"  C_B = {ratio:3d} C_sc   formula {100 * charge_sharing_error(ratio):+6.3f}%   "
                   f"time steps {100 * mean:+6.3f}%   held value {100 * held:+.1e}%")

    if folder is not None:
        out.append("")
        out.append("RPPD-ONLY RC OF STAGE 1 OVER ITS TARGET, TRIODE OFF (ngspice, kit models)")
        out.append("  passives  temp C   string kohm   C pF    RC / target")
        for passive, temperature, string, capacitance, ratio in rppd_corners(folder):
            out.append(f"  {passive:>8}  {temperature:6d}   {string / 1e3:10.2f}  {capacitance * 1e12:6.3f}  {ratio:8.3f}")
    return "\n".join(out)


def parse_band(text):
    try:
        low, high = (float(value) for value in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"band must be LOW,HIGH in Hz, got {text!r}") from error
    if not (0 < low < high):
        raise argparse.ArgumentTypeError(f"band must be 0 < LOW < HIGH, got {text!r}")
    return low, high


def main(argv=None):
    parser = argparse.ArgumentParser(description="image-rejection budget of the polyphase core")
    parser.add_argument("--band", type=parse_band, default=(1e6, 3e6), help="LOW,HIGH in Hz")
    parser.add_argument("--runs", default=str(kit.ROOT / "build/budget"), help="folder for the ngspice runs")
    parser.add_argument("--no-corners", action="store_true", help="skip the ngspice runs of rppd and cap_cmim")
    args = parser.parse_args(argv)
    folder = None if args.no_corners else Path(args.runs).resolve()
    print(report(*args.band, folder=folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
