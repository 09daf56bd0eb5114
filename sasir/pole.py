"""Where the tuning loop places the last pole: the core's last image notch at the loop's own gate voltage."""
import os
import sys
from pathlib import Path

import numpy as np

from sasir import crossing, measure, modelbench, smallsignal

TARGET_HZ = 2.77e6
SWEEP = (2.45e6, 3.15e6, 141)  # image AC around the last notch, 5 kHz apart
STEP_V = 0.004  # second gate voltage, for the notch's slope
RUN_US = 20  # tune transient at a crossing, where code 3 settles slowest
CROSSINGS = {
    "code3": (("ss_1v08_125_rwcs_cwcs", 3), ("ff_1v08_125_rwcs_cwcs", 3)),
    "code1": (("ff_1v32_m40", 1),),
}


# NOTCH

def notch_frequency(frequency, image):
    """Frequency of the deepest null of |image|, from a parabola through |image|^2 about its lowest sample."""
    frequency, power = np.asarray(frequency, dtype=float), np.abs(np.asarray(image)) ** 2
    if frequency.size != power.size or frequency.size < 5 or not np.all(np.isfinite(power)):
        raise ValueError("the image sweep is too short or holds values that are not numbers")
    k = int(np.argmin(power))
    if k < 2 or k > frequency.size - 3:
        raise ValueError(f"the image has no notch inside the sweep (lowest at {frequency[k] / 1e6:.3f} MHz)")
    span = slice(k - 2, k + 3)
    curve = np.polyfit(frequency[span] - frequency[k], power[span], 2)
    if curve[0] <= 0:
        raise ValueError("the image's null is not a minimum")
    return float(frequency[k] - curve[1] / (2 * curve[0]))


def error_pct(notch_hz, target_hz=TARGET_HZ):
    return 100 * (notch_hz / target_hz - 1)


def worst(errors):
    """The error furthest from zero, with its sign."""
    errors = [float(error) for error in errors]
    if not errors or not np.all(np.isfinite(errors)):
        raise ValueError("no pole errors, or errors that are not numbers")
    return max(errors, key=abs)


# DECKS

def image_ac(tag):
    low, high, points = SWEEP
    return [f"ac lin {points} {low:g} {high:g}",
            *modelbench.complex_lets("image", "v(xdut.oip) - v(xdut.oin)"),
            modelbench.wrdata(f"image_{tag}.dat", ["imager", "imagei"])]


def operating_point(tag):
    """The filter common mode and the window's distances from its thresholds, at the operating point just solved."""
    lines = ["let s_dc = v(xdut.s) - v(vss)", "let vtune_dc = v(xdut.vtune) - v(vss)",
             "let dn_margin = 1e3 * (v(xdut.xwindow.shifted) - v(xdut.s))",
             "let up_margin = 1e3 * (v(xdut.xwindow.refup) - v(xdut.vtune))"]
    return lines + [f'echo "{tag}_{name} = $&{name}"' for name in ("s_dc", "vtune_dc", "dn_margin", "up_margin")]


IMAGE_SEQUENCE = ["alter vqp acphase=90", "alter vqn acphase=-90"]


def static_deck(env, code):
    """The loop on the averaged switched capacitor at the code, then the image AC at its own gate voltage."""
    return smallsignal.small_signal_deck(env, "\n".join(
        [smallsignal.set_code(code), *operating_point("static"), *IMAGE_SEQUENCE, *image_ac("static")]))


def forced_deck(env, code, vtune):
    """The image AC with the gate voltage held at vtune and STEP_V above it."""
    lines = [smallsignal.set_code(code), *operating_point("forced"), *IMAGE_SEQUENCE, *image_ac("forced")]
    lines += [f"alter vforce dc = {vtune + STEP_V:.6f}", *image_ac("stepped")]
    force = f"* GATE VOLTAGE OF THE LOOP\nvforce xdut.vtune vss dc {vtune:.6f}\n"
    return smallsignal.small_signal_deck(env, "\n".join(lines), extra=force)


def read_notch(folder, tag):
    run = measure.read_wrdata(Path(folder, f"image_{tag}.dat"))
    return notch_frequency(run["frequency"], run["imager"] + 1j * run["imagei"])


# PLACED POLE

def placed(env, code, settled):
    """Figures of the pole that the loop places, from the settled values of its clocked transient."""
    folder = env["dir"]
    log = smallsignal.simulate(static_deck(env, code), folder, "pole_static")
    static = read_notch(folder, "static")
    log += smallsignal.simulate(forced_deck(env, code, settled["vtune_v"]), folder, "pole_forced")
    forced = smallsignal.found(log, "forced_vtune_dc")
    if abs(forced - settled["vtune_v"]) > 1e-4:
        raise RuntimeError(f"the AC's gate voltage is {forced:.4f} V, not the transient's {settled['vtune_v']:.4f} V")
    if abs(smallsignal.found(log, "forced_s_dc") - settled["s_v"]) > 2e-3:
        raise RuntimeError("the AC's filter common mode is not the transient's")
    notch, stepped = read_notch(folder, "forced"), read_notch(folder, "stepped")
    slope = (stepped - notch) / notch / STEP_V  # relative, per volt
    if not slope > 0:
        raise RuntimeError("the last notch does not rise with the gate voltage")
    return {
        "pole_error_pct": error_pct(notch),
        "pole_static_pct": error_pct(static),
        "pole_transient_pct": error_pct(notch) - error_pct(static),
        "pole_error_mv": -1e3 * (notch / TARGET_HZ - 1) / slope,
        "pole_slope_pct_per_mv": 100 * slope * 1e-3,
        "vtune_static_v": smallsignal.found(log, "static_vtune_dc"),
        "dn_margin_mv": smallsignal.found(log, "forced_dn_margin"),
        "up_margin_mv": smallsignal.found(log, "forced_up_margin"),
    }


def crossing_figures(env, corner, expected):
    """The code search, the clocked loop and the placed pole at one crossing."""
    code = smallsignal.search_code(env)
    if code != expected:
        raise RuntimeError(f"the code search ends at code {code} at {corner}, not at code {expected}")
    settled = modelbench.settle(env, code, RUN_US)
    return {"code": code, "fcr": settled["fcr"], "vtune_v": settled["vtune_v"], **placed(env, code, settled)}


def bench(name):
    """Every crossing of one bench, each in its own folder, and the worst error over them."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise RuntimeError("SIGNOFF_NETLIST is not set: run this bench through signoff")
    figures, errors = {}, []
    for corner, code in CROSSINGS[name]:
        folder, header = crossing.prepare(corner, Path(os.environ.get("SIGNOFF_DIR", "."), corner))
        found = crossing_figures({"header": str(header), "netlist": netlist, "dir": str(folder)}, corner, code)
        errors.append(found["pole_error_pct"])
        figures.update({f"{corner}_{key}": value for key, value in found.items()})
    figures["pole_error_pct"] = worst(errors)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in CROSSINGS:
        print(f"usage: python3 -m sasir.pole {{{','.join(CROSSINGS)}}} (run by signoff)", file=sys.stderr)
        return 2
    smallsignal.report(bench(argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
