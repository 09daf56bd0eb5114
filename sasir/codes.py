"""Settled vtune at every coarse code and crossing, from DC operating points on the averaged switched capacitor."""
import argparse
import math
import re
import sys
from pathlib import Path

from sasir import kit, smallsignal

CODES = (0, 1, 2, 3)
START_CODE = 2
PASSIVES_AGAINST = {"ss": "bcs", "ff": "wcs"}


def crossings():
    """tt, then ss and ff at both temperatures and supplies, passives with the transistors and against them."""
    names = ["tt_1v20_27"]
    for process in ("ss", "ff"):
        for temp in ("m40", "125"):
            for supply in ("1v08", "1v32"):
                against = PASSIVES_AGAINST[process]
                names += [f"{process}_{supply}_{temp}", f"{process}_{supply}_{temp}_r{against}_c{against}"]
    return names


# The core's R3 triode finger nearest its centre carries no signal current at
# DC, so its channel sits at S and its overdrive is the filter's own.
PROBES = """
let vtune_v = v(xdut.vtune) - v(vss)
let s_v = v(xdut.s) - v(vss)
let lock_mv = 1000*(v(xdut.xtune.a) - v(xdut.xtune.h))
let up_v = v(xdut.up) - v(vss)
let dn_v = v(xdut.dn) - v(vss)
let half_v = (v(vdd) - v(vss))/2
let lower_mv = 1000*(v(xdut.xwindow.shifted) - v(xdut.s))
let upper_mv = 1000*(v(xdut.xwindow.refup) - v(xdut.vtune))
let overdrive_mv = 1000*(@n.xdut.xppf.xr3ip.xm01.nsg13_lv_nmos[vgs] - @n.xdut.xppf.xr3ip.xm01.nsg13_lv_nmos[vth])
echo "POINT vtune=$&vtune_v s=$&s_v lock_mv=$&lock_mv up=$&up_v dn=$&dn_v half=$&half_v lower_mv=$&lower_mv upper_mv=$&upper_mv overdrive_mv=$&overdrive_mv"
"""
FIELDS = ("vtune", "s", "lock_mv", "up", "dn", "half", "lower_mv", "upper_mv", "overdrive_mv")


def parse_point(log):
    """The figures of one operating point from its log; a missing or garbled line raises."""
    match = re.search(r"^POINT (.*)$", log, re.M)
    if not match:
        raise ValueError("the operating point printed no POINT line")
    pairs = dict(item.split("=", 1) for item in match.group(1).split() if "=" in item)
    missing = [name for name in FIELDS if name not in pairs]
    if missing:
        raise ValueError(f"the POINT line lacks {', '.join(missing)}")
    point = {name: float(pairs[name]) for name in FIELDS}
    if not all(math.isfinite(value) for value in point.values()):
        raise ValueError("the POINT line holds a value that is not a number")
    point["up"] = point["up"] > point["half"]
    point["dn"] = point["dn"] > point["half"]
    return point


def search(decisions, start=START_CODE):
    """Final code of the search from the window's reading at each code, as the logic steps at DC.

    decisions maps a code to its (up, dn) pair. A step up needs up without dn,
    a step down dn without up. A code visited twice means the search cycles.
    """
    code = start
    visited = []
    while True:
        if code not in decisions:
            raise KeyError(f"no operating point at code {code}")
        if code in visited:
            raise ValueError(f"the search cycles through codes {visited + [code]}")
        visited.append(code)
        up, dn = decisions[code]
        if up and not dn and code < max(CODES):
            code += 1
        elif dn and not up and code > min(CODES):
            code -= 1
        else:
            return code


def run_point(name, code, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(name))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(schematic.read_text() for schematic in kit.leaf_schematics()))
    kit.spiceinit(folder)
    env = {"header": str(header), "netlist": str(netlist), "dir": str(folder)}
    log = smallsignal.simulate(smallsignal.small_signal_deck(env, code, PROBES), folder, "op")
    return parse_point(log)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="corner names, all crossings if none")
    parser.add_argument("--out", default="build/codes")
    args = parser.parse_args(argv[1:])
    out = Path(args.out).resolve()
    print("crossing code vtune_v s_v lock_mv lower_mv upper_mv overdrive_mv up dn")
    for name in args.names or crossings():
        decisions = {}
        for code in CODES:
            point = run_point(name, code, out / f"{name}_code{code}")
            decisions[code] = (point["up"], point["dn"])
            print(f"{name} {code} {point['vtune']:.3f} {point['s']:.3f} {point['lock_mv']:.2f} "
                  f"{point['lower_mv']:.1f} {point['upper_mv']:.1f} {point['overdrive_mv']:.1f} "
                  f"{int(point['up'])} {int(point['dn'])}", flush=True)
        print(f"{name} final_code = {search(decisions)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
