import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from sasir import kit

LENGTHS = (0.13, 0.5, 1.0, 2.0, 4.0, 10.0)
TRIODE_LENGTHS = (4.0, 10.0)
TRIODE_SOURCES = (0.27, 0.35, 0.44)
TRIODE_DRAINS = (0.001, 0.08)
VDS = 0.3
GATE_TOP = 1.32
GATE_STEP = 0.01
WIDTH = 1.0

COLUMNS = ["l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "ft", "vth", "vdsat"]
TRIODE_COLUMNS = ["l_um", "vsb", "vds", "vgs", "vth", "vov", "g_per_square"]
OPERATING = ["ids", "gm", "gds", "fug", "vth", "vdss"]


def junctions(width):
    return f"as={width * 0.34:g}p ad={width * 0.34:g}p ps={2 * (width + 0.34):g}u pd={2 * (width + 0.34):g}u"


def device_line(name, drain, gate, source, model, length):
    return f"x{name} {drain} {gate} {source} 0 {model} w={WIDTH:g}u l={length:g}u {junctions(WIDTH)}"


def deck(model, triode):
    """One .dc sweep of the shared gate over every device of one type."""
    sign = -1 if model.endswith("pmos") else 1
    lines, vectors = [], []

    # SATURATION DEVICES
    lines.append(f"vdrain drain 0 {sign * VDS:g}")
    for index, length in enumerate(LENGTHS):
        name = f"s{index}"
        lines.append(device_line(name, "drain", "g", "0", model, length))
        vectors += [f"@n.x{name}.n{model}[{item}]" for item in OPERATING]

    # TRIODE DEVICES
    if triode:
        for i, length in enumerate(TRIODE_LENGTHS):
            for j, source in enumerate(TRIODE_SOURCES):
                lines.append(f"vs{i}{j} s{i}{j} 0 {source:g}")
                for k, drop in enumerate(TRIODE_DRAINS):
                    name = f"t{i}{j}{k}"
                    lines.append(f"vd{name} d{name} 0 {source + drop:g}")
                    lines.append(device_line(name, f"d{name}", "g", f"s{i}{j}", model, length))
                    vectors += [f"@n.x{name}.n{model}[{item}]" for item in ("ids", "vth")]

    stop = sign * GATE_TOP
    step = sign * GATE_STEP
    lines += [
        "vg g 0 0",
        ".control",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg 0 {stop:g} {step:g}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", vectors


def read_sweep(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} does not hold {count} finite vectors")
    return data[:, 0], data[:, 1:]


def sweep(corner_name, model, folder, triode):
    text, vectors = deck(model, triode)
    Path(folder, "sweep.txt").unlink(missing_ok=True)
    kit.run(kit.header(corner_name) + text, folder, title=f"{model} tables {corner_name}")
    gate, values = read_sweep(folder / "sweep.txt", len(vectors))
    return gate, dict(zip(vectors, values.T))


def saturation_rows(model, gate, values):
    rows = []
    for index, length in enumerate(LENGTHS):
        get = lambda item: np.abs(values[f"@n.xs{index}.n{model}[{item}]"])
        current, gm, gds, ft = get("ids") / WIDTH, get("gm"), get("gds"), get("fug")
        vth, vdsat = get("vth"), get("vdss")
        for n, vgs in enumerate(np.abs(gate)):
            if current[n] <= 0:
                continue
            rows.append([length, vgs, VDS, current[n], gm[n] / (current[n] * WIDTH),
                         gm[n] / gds[n] if gds[n] > 0 else math.inf, ft[n], vth[n], vdsat[n]])
    return rows


def triode_rows(model, gate, values):
    rows = []
    for i, length in enumerate(TRIODE_LENGTHS):
        for j, source in enumerate(TRIODE_SOURCES):
            for k, drop in enumerate(TRIODE_DRAINS):
                name = f"t{i}{j}{k}"
                current = values[f"@n.x{name}.n{model}[ids]"]
                vth = values[f"@n.x{name}.n{model}[vth]"]
                for n, vg in enumerate(gate):
                    vgs = vg - source
                    if vgs <= 0:
                        continue
                    rows.append([length, source, drop, vgs, vth[n], vgs - vth[n],
                                 current[n] / drop * length / WIDTH])
    return rows


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def build(corner_name, root=kit.ROOT):
    kit.corner(corner_name)
    folder = Path(root, "build/tables", corner_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # NMOS WITH TRIODE UNITS
    gate, values = sweep(corner_name, "sg13_lv_nmos", folder / "run_nmos", triode=True)
    write(folder / "nmos.csv", COLUMNS, saturation_rows("sg13_lv_nmos", gate, values))
    write(folder / "triode.csv", TRIODE_COLUMNS, triode_rows("sg13_lv_nmos", gate, values))

    # PMOS, MAGNITUDES
    gate, values = sweep(corner_name, "sg13_lv_pmos", folder / "run_pmos", triode=False)
    write(folder / "pmos.csv", COLUMNS, saturation_rows("sg13_lv_pmos", gate, values))
    return folder


def load(corner_name, device, root=kit.ROOT):
    """A table as a dict of numpy columns."""
    path = Path(root, "build/tables", corner_name, f"{device}.csv")
    with open(path) as handle:
        reader = csv.reader(handle)
        names = next(reader)
        data = np.array([[float(value) for value in row] for row in reader])
    return {name: data[:, n] for n, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="gm/ID and triode tables for one corner")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()
    try:
        folder = build(args.corner)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"tables: {error}")
    print(f"tables written to {folder}")


if __name__ == "__main__":
    main()
