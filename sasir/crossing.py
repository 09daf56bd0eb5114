"""Benches at the crossings of the specification's ranges, outside the sign-off corners."""
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sasir import biasloop, kit, measure, post

ROOT = kit.ROOT
LOGIC = ROOT / "build/rtl/sasir_ctrl.vvp"
CROSSINGS = {"slow": "ss_1v08_125", "fast": "ff_1v32_m40"}
FIGURES = ("code", "settle_us", "ready_us", "wrong_way_steps", "vtune_v", "a_minus_m_mv")
LEAVES = tuple(kit.leaf_cells())
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!"
                    r"|Unable to open|mismatched XSPICE", re.M)


def expand(deck_path, header, netlist, params=None):
    """A deck made runnable outside signoff: models and leaf cells first, $ROOT filled in, parents
    and fixtures inlined, and the .param values in params set in place. As signoff does, the deck's
    own copies of leaf cells give way to the leaf netlist."""
    lines = Path(deck_path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        included = words[1] if words[:1] == [".include"] and len(words) > 1 else ""
        if netlist and included.startswith("$ROOT/spice/") and Path(included).stem in LEAVES:
            continue
        if included.startswith(("$ROOT/spice/", "$ROOT/bench/fixture/")):
            body.append((ROOT / included.replace("$ROOT/", "")).read_text().replace("$ROOT", str(ROOT)))
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(body) + "\n"
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^(\.param\b.*\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"{deck_path}: .param {name} is defined {count} times")
    includes = f".include {header}\n" + (f".include {netlist}\n" if netlist else "")
    return f"{lines[0]}\n{includes}" + text


def simulate(deck, folder, name):
    """Run one deck in folder and return its log. Any simulator error raises."""
    folder = Path(folder)
    # ngspice lower-cases the d_cosim path, so the compiled logic is linked
    # into the run folder under a lower-case name.
    if str(LOGIC) in deck:
        if not LOGIC.is_file():
            raise RuntimeError(f"{LOGIC} is missing: run make rtl")
        link = folder / "sasir_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(LOGIC)
        deck = deck.replace(str(LOGIC), "./sasir_ctrl.vvp")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # The child is reaped with wait4, so that its own CPU time is known even
    # while other runs share the pool.
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = process.stdout.read()
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log += f"ngspice CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.2f}\n"
    (folder / f"{name}.log").write_text(log)
    bad = FAILED.findall(log)
    if process.returncode != 0 or bad:
        raise RuntimeError(f"{name}: ngspice failed in {folder}: {bad[:3] or process.returncode}")
    return log


def leaf_netlist(folder):
    """The leaf cells from signoff, or, when a bench is run by hand, as signoff gives them: the core extracted."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return netlist
    path = Path(folder, "leaf_cells.spice")
    path.write_text(kit.leaf_netlist_text())
    return str(path)


def prepare(corner, folder, mismatch=False, seed=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        kit.spiceinit(folder)
    header = folder / "header.spice"
    header.write_text(kit.header(corner, mismatch=mismatch, seed=seed))
    return folder, header


def tuning(corner, folder):
    """The loop-alone start-up at one corner: its figures and the run's CPU time."""
    folder, header = prepare(corner, folder)
    log = simulate(expand(ROOT / "bench/tuning.sp", header, leaf_netlist(folder)), folder, "tuning")
    columns = measure.read_wrdata(folder / "tuning.dat")
    figures = post.tuning(columns)
    drift = post.pole_drift(columns["time"], columns["a"] - columns["m"], post.STARTUP_FINAL_S)
    figures["settle_fine_us"] = 1e6 * drift
    figures["cpu_s"] = post.cpu_seconds(log)
    return figures


# SWEEP OF THE CROSSINGS
BLOCK_BENCHES = {
    "follower": "bench/block/follower.sp",
    "sum": "bench/block/sum.sp",
    "opamp": "bench/block/opamp.sp",
    "window": "bench/block/window.sp",
    "bias": "bench/block/bias.sp",
    "core": "bench/block/ppf_ac.sp",
    "replica": "bench/block/tune_replica.sp",
}
SWEEP = Path("build/crossings")
IRR_EARLIEST_US = 12
# The whole IP reached the 0.1% band 0.23 us after the loop alone at ff_1v32_125.
DRIFT_MARGIN_US = 0.5
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def sweep_corners():
    """Slow and fast transistors at both ends of temperature and supply, passives with and against them."""
    corners = []
    for process, against in (("ss", "bcs"), ("ff", "wcs")):
        for temp in ("m40", "125"):
            for vdd in ("1v08", "1v32"):
                corners += [f"{process}_{vdd}_{temp}", f"{process}_{vdd}_{temp}_r{against}_c{against}"]
    return corners


def printed(log):
    """Every figure a deck printed as name = number, the last value of each name."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def block_bench(corner, bench, folder):
    folder, header = prepare(corner, folder)
    log = simulate(expand(ROOT / BLOCK_BENCHES[bench], header, leaf_netlist(folder)), folder, bench)
    figures = printed(log)
    if not figures:
        raise RuntimeError(f"{bench} printed no figures")
    figures["cpu_s"] = post.cpu_seconds(log)
    if bench == "bias":
        figures.update(bias_loop(folder, log))
    return figures


def bias_loop(folder, bench_log):
    """The reference loop's margin from the bias bench just run in folder, with the ac runs' CPU time."""
    netlist = Path(folder, "leaf_cells.spice")
    cells, node = biasloop.probed(netlist.read_text())
    Path(folder, "cells_probed.spice").write_text(cells)
    deck = Path(folder, "bias.sp").read_text().replace(f".include {netlist}", ".include cells.spice")
    log = simulate(biasloop.ac_deck(deck, "cells_probed.spice", node), folder, "bias_loop")
    if abs(biasloop.printed(log, "op_iref_ua") / biasloop.printed(bench_log, "iref_ua") - 1) > 0.05:
        raise RuntimeError("the bias loop's ac runs found another operating point")
    return {**biasloop.figures(folder), "loop_cpu_s": post.cpu_seconds(log)}


def whole_ip(corner, bench, folder, opening_us):
    folder, header = prepare(corner, folder)
    params = {"open_cool": opening_us, "open_slow": opening_us, "open_hot": opening_us} if bench == "irr" else None
    log = simulate(expand(ROOT / f"bench/{bench}.sp", header, leaf_netlist(folder), params), folder, bench)
    figures = getattr(post, bench)(measure.read_wrdata(folder / f"{bench}.dat"))
    figures["cpu_s"] = post.cpu_seconds(log)
    return figures


def irr_opening(settle_fine_us):
    """Opening of the whole-IP irr windows in whole microseconds, from the loop alone's 0.1% settling."""
    if not math.isfinite(settle_fine_us):
        raise ValueError("the loop alone still drifts at the end of its run, so the irr windows cannot open")
    return max(IRR_EARLIEST_US, math.ceil(settle_fine_us + DRIFT_MARGIN_US))


def attempt(job):
    corner, bench, action = job
    try:
        return corner, bench, "ok", action()
    except Exception as error:  # a failed case is recorded, and the sweep goes on
        return corner, bench, f"failed: {error}".splitlines()[0][:160], {}


def sweep(corners, benches, jobs=2):
    """Every block bench at every crossing, then irr and startup of the whole IP where the loop alone
    ends at code 0 or 3. Returns rows of corner, bench, status and figures."""
    jobs_list = []
    for corner in corners:
        jobs_list.append((corner, "tuning", lambda c=corner: tuning(c, SWEEP / c / "tuning")))
        for bench in benches:
            jobs_list.append((corner, bench, lambda c=corner, b=bench: block_bench(c, b, SWEEP / c / b)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(attempt, jobs_list))

    extremes = []
    for corner, bench, status, figures in rows:
        if bench == "tuning" and status == "ok" and figures["code"] in (0, 3):
            fine = figures["settle_fine_us"]
            extremes.append((corner, "startup", lambda c=corner: whole_ip(c, "startup", SWEEP / c / "startup", None)))
            extremes.append((corner, "irr", lambda c=corner, f=fine:
                             whole_ip(c, "irr", SWEEP / c / "irr", irr_opening(f))))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows += list(pool.map(attempt, extremes))
    return rows


TABLE_FIGURES = {
    "tuning": ("code", "settle_us", "ready_us", "wrong_way_steps", "vtune_v"),
    "startup": ("code", "settle_us", "bias_start_us", "ready_us", "wrong_way_steps", "idd_ma"),
    "irr": ("irr_min_db", "irr_2m_db", "gain_min_db", "gain_max_db", "ripple_db", "window_margin_us",
            "window_fine_margin_us"),
}


def write_table(rows, folder=SWEEP):
    """results.csv with every figure, and results.rst with the main ones, one row a corner and bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "status", "figure", "value"])
        for corner, bench, status, figures in rows:
            for name, value in sorted(figures.items()) or [("", "")]:
                writer.writerow([corner, bench, status, name, value])
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - bench", "     - result"]
    for corner, bench, status, figures in rows:
        names = TABLE_FIGURES.get(bench, sorted(name for name in figures if name != "cpu_s"))
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in names if name in figures)
        lines += [f"   * - {corner}", f"     - {bench}", f"     - {shown if status == 'ok' else status}"]
    (folder / "results.rst").write_text("\n".join(lines) + "\n")
    return folder / "results.rst"


def main(argv):
    if len(argv) >= 2 and argv[1] == "sweep":
        corners = argv[2].split(",") if len(argv) > 2 and argv[2] else sweep_corners()
        benches = argv[3].split(",") if len(argv) > 3 and argv[3] else list(BLOCK_BENCHES)
        jobs = int(os.environ.get("JOBS", "2"))
        for corner in corners:
            kit.corner(corner)
        unknown = set(benches) - set(BLOCK_BENCHES)
        if unknown or not 1 <= jobs <= (os.cpu_count() or 1):
            print(f"unknown benches {sorted(unknown)} or a pool outside 1 to the number of cores", file=sys.stderr)
            return 2
        rows = sweep(corners, benches, jobs)
        print(write_table(rows).read_text())
        return 0
    if len(argv) != 2 or argv[1] not in CROSSINGS:
        print(f"usage: python3 -m sasir.crossing {{{','.join(CROSSINGS)}}} | sweep [CORNERS] [BENCHES]",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", f"build/crossing_{argv[1]}")
    figures = tuning(CROSSINGS[argv[1]], folder)
    for name in FIGURES + ("cpu_s",):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
