"""Mismatch spread of f C_sc R_rep of the tuning loop alone, from the tune bench with fixed seeds."""
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sasir import crossing

DECK = crossing.ROOT / "bench/block/tune_tran.sp"
FOLDER = Path("build/spread")
# The tune bench repeats its transient with A2's current moved. The spread needs
# only the first run, so the control section is closed before the repeat.
REPEAT = "alterparam shift=1"


def nominal_only(deck):
    head, found, _ = deck.partition(REPEAT)
    return head + ".endc\n.end\n" if found else deck


def sample(seed, corner, folder):
    folder, header = crossing.prepare(corner, folder, mismatch=True, seed=seed)
    deck = nominal_only(crossing.expand(DECK, header, crossing.leaf_netlist(folder)))
    figures = crossing.printed(crossing.simulate(deck, folder, "tune"))
    if "fcr" not in figures:
        raise RuntimeError(f"seed {seed}: the tune bench printed no fcr")
    return figures["fcr"]


def summary(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs two or more figures, every one a number")
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "lowest": float(np.min(values)), "highest": float(np.max(values))}


def main(argv):
    seeds = int(argv[1]) if len(argv) > 1 else 10
    corner = argv[2] if len(argv) > 2 else "tt_1v20_27"
    jobs = int(os.environ.get("JOBS", "2"))
    if not 1 <= jobs <= (os.cpu_count() or 1) or seeds < 2:
        print("usage: python3 -m sasir.spread [SEEDS >= 2] [CORNER], with JOBS from 1 to the number of cores", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(lambda seed: sample(seed, corner, FOLDER / corner / f"seed{seed}"),
                               range(1, seeds + 1)))
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / f"{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "fcr"])
        writer.writerows(enumerate(values, start=1))
    for seed, value in enumerate(values, start=1):
        print(f"seed {seed}: fcr = {value:.5f}")
    for name, value in summary(values).items():
        print(f"fcr_{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
