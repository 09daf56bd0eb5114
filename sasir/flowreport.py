"""Figures of the OpenROAD flow on the control logic, read from the flow's own final reports."""
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2/sasir_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Global density rules of the kit's deck, judged on the whole chip after its
# fill. A block of 150 um by 150 um without fill misses every one of them.
DENSITY_RULES = frozenset((
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
))

# metrics of the detailed route and of the final report
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class ReportError(ValueError):
    pass


def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns, from the final stage's corner report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            raise ReportError(f"unreadable line in the corner report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        # An unconstrained corner reports an infinite slack.
        if abs(value) > 1000:
            raise ReportError(f"{corner} {check} slack {value} ns: no constrained path")
        if (corner, check) in slacks:
            raise ReportError(f"{corner} {check} is reported twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"the corner report lacks {', '.join(missing)}")
    return slacks


def finish_setup_slack(text):
    """The worst setup slack that the finish report prints, in ns (two decimals)."""
    match = re.search(r"^finish report_worst_slack\n-+\nworst slack max (-?\d+\.\d+)$", text, re.M)
    if not match:
        raise ReportError("the finish report has no worst setup slack")
    return float(match.group(1))


def metrics(text, keys):
    """Numbers of a stage's metrics JSON."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics: {error}") from None
    values = {}
    for key in keys:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"metric {key} is missing or not a number: {value!r}")
        values[key] = value
    return values


def drc_items(text):
    """Items of KLayout's DRC database, as (counted, density), where density are the whole-chip
    density items."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the DRC database has no item list")
    counted, density = [], []
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError("a DRC item without a category")
        (density if category in DENSITY_RULES else counted).append(category)
    return counted, density


def figures(folder):
    """The flow bench's figures from the WORK_HOME of one flow run."""
    folder = Path(folder)
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN

    def read(path):
        if not path.is_file():
            raise ReportError(f"missing report {path}")
        return path.read_text()

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    route = metrics(read(logs / "5_2_route.json"), ROUTE_COUNTS)
    finish = metrics(read(logs / "6_report.json"),
                     FINISH_COUNTS + ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    counted, density = drc_items(read(reports / "6_drc.lyrdb"))

    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)

    # The corner report must agree with the flow's own worst figures.
    printed = finish_setup_slack(read(reports / "6_finish.rpt"))
    if abs(printed - setup) > 0.0051:
        raise ReportError(f"setup slack {setup} ns by corner, {printed} ns in the finish report")
    for check, worst in (("setup", setup), ("hold", hold)):
        metric = finish[f"finish__timing__{check}__ws"]
        if abs(metric - worst) > 0.001:
            raise ReportError(f"{check} slack {worst} ns by corner, {metric} ns in the metrics")

    result = {
        "violations": int(sum(route.values()) + sum(finish[key] for key in FINISH_COUNTS) + len(counted)),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_drc_errors": int(route["detailedroute__route__drc_errors"]),
        "antenna_nets": int(route["detailedroute__antenna__violating__nets"]),
        "drv_violations": int(sum(finish[key] for key in FINISH_COUNTS)),
        "klayout_drc_items": len(counted),
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    return result, sorted(set(density))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m sasir.flowreport WORK_HOME", file=sys.stderr)
        return 2
    try:
        result, density = figures(argv[0])
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    if density:
        print(f"whole-chip density rules left to the chip's fill: {' '.join(density)}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
