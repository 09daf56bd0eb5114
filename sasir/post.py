"""Figures of the transient benches, printed as name = value from the data each deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

from sasir import measure

FINAL_S = (90e-6, 100e-6)
CLOCK_S = 125e-9


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def irr(columns):
    return measure.irr_figures(columns["time"], columns["output"], columns["inputs"])


def psrr(columns, freq=2.2e6, window=(55e-6, 60e-6)):
    output = measure.phasors(columns["time"], columns["output"], [freq], *window)[0]
    supply = measure.phasors(columns["time"], columns["supply"], [freq], *window)[0]
    return {"psrr_db": float(measure.db(supply / output)), "supply_ripple_mv": float(1e3 * abs(supply))}


def pole_settle(time, drop, final, start=0.0):
    """Time after which the replica drop, averaged over one clock period, stays within 1% of final."""
    return measure.settle_time(*measure.period_average(time, drop, CLOCK_S), 0.01, final, start=start)


def first_high(time, value, level, start=0.0):
    """First time after start at which value rises through level and then stays above it."""
    high = (value > level) & (time >= start)
    if not high[-1]:
        return float("nan")
    low = np.nonzero(~high & (time >= start))[0]
    return float(time[low[-1] + 1]) if low.size else float(start)


def startup(columns, final=FINAL_S):
    time = columns["time"]
    drop = columns["a"] - columns["m"]
    inside = (time >= final[0]) & (time <= final[1])

    def settled(name):
        return float(np.mean(columns[name][inside]))

    vdd = settled("vdd_pin")
    code = sum(int(settled(name) > vdd / 2) for name in ("e1", "e2", "e3"))
    return {
        "settle_us": 1e6 * pole_settle(time, drop, final),
        "bias_start_us": 1e6 * measure.settle_time(time, columns["vref"], 0.05, final),
        "idd_ma": 1e3 * settled("idd"),
        "ready_us": 1e6 * first_high(time, columns["ready"], vdd / 2),
        "code": code,
        "a_minus_m_mv": 1e3 * float(np.mean(drop[inside])),
        "vtune_minus_a_v": settled("vtune") - settled("a"),
        "centre_minus_s_mv": 1e3 * (0.5 * (settled("a") + settled("m")) - settled("s")),
        "vtune_v": settled("vtune"),
        "s_v": settled("s"),
        **{f"{name}_margin_mv": 1e3 * settled(name) for name in ("a1_nmos", "a1_pmos", "a2_nmos", "a2_pmos")},
    }


def clockstop(columns, stop=60e-6, restart=80e-6, final=(130e-6, 140e-6)):
    time = columns["time"]
    drop = columns["a"] - columns["m"]
    vdd = float(np.mean(columns["vdd_pin"][time >= final[0]]))
    during = (time > stop + 5e-6) & (time < restart)
    return {
        "ready_fell": int(np.min(columns["ready"][during]) < vdd / 2),
        "resettle_us": 1e6 * (pole_settle(time, drop, final, start=restart) - restart),
        "ready_again_us": 1e6 * (first_high(time, columns["ready"], vdd / 2, start=restart) - restart),
    }


BENCHES = {"irr": irr, "psrr": psrr, "startup": startup, "clockstop": clockstop}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m sasir.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    columns = measure.read_wrdata(folder() / f"{argv[1]}.dat")
    for name, value in BENCHES[argv[1]](columns).items():
        if not np.isfinite(value):
            print(f"{name}: no value", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
