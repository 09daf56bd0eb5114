"""The datasheet, doc/datasheet.md, from the last sign-off runs and the model's draws."""
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/sasir.toml", "signoff/sasir_core.toml")
RUNS = ("build/signoff/sasir", "build/signoff/sasir_core")
MODEL = "build/model"
PENDING = "signoff/pending"
README = "README.md"
MODEL_CORNER = "tt_1v20_27"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DRAW_COLUMNS = ["seed", "irr_min_db", "irr_2m_db"]
WHERE = re.compile(r"^(\w+)(?: sample ([1-9]\d*)|, (\S+) of ([1-9]\d*) samples)?$")
COMMITS_SEARCHED = 200


class InputError(Exception):
    """An input of the datasheet that is missing or cannot be read."""


# SPECIFICATION ROWS

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    low: float | None = None
    high: float | None = None
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    locked: bool = False
    config: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{number(self.low)}{unit}" if self.low == self.high else f"{number(self.low)} to {number(self.high)}{unit}"
        elif self.low is not None:
            text = f"{number(self.low)}{unit} min"
        else:
            text = f"{number(self.high)}{unit} max"
        return text + (" (stretch)" if self.stretch else "")


def read_config(path):
    """Rows and corner names of a sign-off configuration and the limits file that it includes."""
    path = Path(path)
    try:
        top = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    parts = []
    if "include" in top:
        included = ROOT / top["include"]
        try:
            parts.append((tomllib.loads(included.read_text()), True))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{included}: {error}") from None
    parts.append((top, False))
    rows, corners = [], []
    for part, locked in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            rows.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                            unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                            samples=spec.get("samples", 0), statistic=spec.get("statistic", ""),
                            stretch=spec.get("stretch", False), locked=locked, config=path.stem))
    return rows, corners


def read_pending(path):
    """Every open item of a pending list, and the spec rows among them by name."""
    if not Path(path).is_file():
        raise InputError(f"{path} is missing")
    rows, items = {}, []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        items.append((key, reason.strip()))
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows, items


# RUN FOLDERS

@dataclass
class Value:
    row: str
    corner: str
    sample: int
    value: float
    unit: str
    statistic: str = ""
    count: int = 0    # samples that the statistic is taken over

    @property
    def folder(self):
        return self.corner if not self.sample else f"{self.corner}_sample_{self.sample}"

    @property
    def folders(self):
        if self.statistic:
            return [f"{self.corner}_sample_{k}" for k in range(1, self.count + 1)]
        return [self.folder]


@dataclass
class Run:
    folder: Path
    config: str
    verdict: str
    date: str
    commit: str
    values: list = field(default_factory=list)
    statuses: dict = field(default_factory=dict)


def read_values(path):
    """Every figure of a run from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise InputError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise InputError(f"{path}, line {line_number}: {len(fields)} fields")
        row, where, text, unit, _ = fields
        match = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or not match or not math.isfinite(value):
            raise InputError(f"{path}, line {line_number}: cannot read {','.join(fields)}")
        values.append(Value(row, match.group(1), int(match.group(2) or 0), value, unit,
                            match.group(3) or "", int(match.group(4) or 0)))
    if not values:
        raise InputError(f"{path} holds no figures")
    return values


def read_table(path):
    """Status of each line of signoff's spec/table.md, by its row's words."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise InputError(f"{path}: not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0]) if lines else []
    if not {"Row", "Status"} <= set(header) or len(lines) < 3:
        raise InputError(f"{path}: no table with the columns Row and Status")
    table = {}
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise InputError(f"{path}: {len(row)} cells where the header has {len(header)}: {line}")
        entry = dict(zip(header, row))
        table[entry["Row"]] = entry["Status"]
    return table


def run_date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def git(*arguments, text=True):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=text)
    if result.returncode != 0:
        raise InputError(f"git {' '.join(arguments)}: {result.stderr.strip() if text else result.returncode}")
    return result.stdout


def run_commit(inputs, searched=COMMITS_SEARCHED):
    """The newest commit whose tracked files equal the inputs that report.json hashed.

    report.json names no commit, only the SHA-256 of each file that the run read,
    so the history is searched for the files. Built files (GDS, netlists) are not
    tracked and are left out.
    """
    tracked = set(git("ls-files", "-z").split("\0"))
    paths = sorted(path for path in inputs if path in tracked)
    if not paths:
        return "unknown (no tracked input)"
    digests = {}
    for commit in git("rev-list", f"--max-count={searched}", "HEAD").split():
        listing = git("ls-tree", "-r", commit, "--", *paths)
        blobs = {line.split("\t")[1]: line.split()[2] for line in listing.splitlines()}
        if set(blobs) != set(paths):
            continue
        for blob in set(blobs.values()) - set(digests):
            digests[blob] = hashlib.sha256(git("cat-file", "blob", blob, text=False)).hexdigest()
        if all(digests[blobs[path]] == inputs[path] for path in paths):
            return git("log", "-1", "--format=%h", commit).strip()
    return f"none of the last {searched} commits holds its inputs"


def read_run(folder, partial=False):
    """A run folder of signoff run (or of signoff sim, with partial) and its figures."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"the run folder {folder} is missing")
    report = folder / "report.json"
    if report.is_file():
        try:
            content = json.loads(report.read_text())
            run = Run(folder, content["name"], content["verdict"], run_date(report), run_commit(content.get("inputs", {})))
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise InputError(f"{report}: {error!r}") from None
    elif partial:
        values = folder / "spec" / "values.csv"
        date = run_date(values) if values.is_file() else "unknown"
        run = Run(folder, folder.name.split(".")[0], "none (signoff sim)", date, "not recorded")
    else:
        raise InputError(f"{report} is missing, so {folder} is no whole sign-off run")
    run.values = read_values(folder / "spec" / "values.csv")
    run.statuses = read_table(folder / "spec" / "table.md")
    return run


def run_views(run, bench, value):
    """The views of the runs that made one figure, read from each run's cells."""
    views = set()
    for folder in value.folders:
        path = run.folder / "spec" / bench / folder / "cells.spice"
        if not path.is_file():
            raise InputError(f"{path} is missing: the run folder of {value.row} at {folder} is gone")
        views.add(view(path.read_text()))
    return views


# VIEWS

def subcircuits(text):
    """Body lines of each .subckt in a netlist, by name."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(words)
    return bodies


# Benches whose runs hold no analog cells
FIXED_VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}
# The model bench's placed pole is an AC of the whole IP on the extracted core
TRANSISTOR_FIGURES = ("model.pole_",)


def view(cells, core="sasir_ppf"):
    """What a run simulated, from its cells: extracted for Magic's netlist of the core, else schematic.

    An extraction is flat and carries its wiring as capacitors, while the
    schematic places the tunable resistor cells. A run without the core is a
    block's, so schematic as well.
    """
    body = subcircuits(cells).get(core)
    if body is None:
        return "schematic"
    placed = {word.lower() for words in body if words[0][0] in "xX" for word in words[1:]}
    tunable = bool(placed & {f"sasir_rtune{k}" for k in (1, 2, 3)})
    wiring = any(words[0][0] in "cC" for words in body)
    if wiring and not tunable:
        return "extracted"
    if tunable and not wiring:
        return "schematic"
    raise InputError(f"the {core} in the run's cells is neither its schematic nor an extraction")


# FIGURES

def worst(row, values):
    """The worst of several figures against the row's limit: the one with the least margin."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise InputError(f"{row.name}: no figures, or figures that are not numbers")

    def margin(value):
        margins = []
        if row.low is not None:
            margins.append(value - row.low)
        if row.high is not None:
            margins.append(row.high - value)
        return min(margins)

    return min(values, key=margin)


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


@dataclass
class Figure:
    row: Row
    cells: dict       # text of the worst figure at each corner
    views: dict       # what the runs simulated at each corner
    status: str
    run: str


def strip_view(status):
    """signoff's status without its own note of the netlist, which the view column replaces."""
    return re.sub(r" on the (schematic|layout)\b", "", status)


def corner_text(row, here):
    unit = f" {row.unit}" if row.unit else ""
    statistics = [value for value in here if value.statistic]
    if statistics:
        if len(here) != 1:
            raise InputError(f"{row.name} gives its {statistics[0].statistic} and other figures at {here[0].corner}")
        return f"{number(here[0].value)}{unit}, {here[0].statistic} of {here[0].count} samples"
    sampled = [value.value for value in here if value.sample]
    if sampled:
        return f"{number(worst(row, sampled))}{unit}, worst of {len(sampled)} samples"
    return f"{number(worst(row, [value.value for value in here]))}{unit}"


def figures(rows, corners, runs, pending):
    """One entry a row: its worst figure at each corner, its view, its status and its run."""
    known = {row.name for row in rows}
    source, seen = {}, set()
    for run in runs:
        for value in run.values:
            if value.row not in known:
                raise InputError(f"{run.folder}: values.csv names {value.row}, which no configuration holds")
            if (value.row, value.folder) in seen:
                raise InputError(f"{value.row} at {value.folder} is given twice")
            seen.add((value.row, value.folder))
            if source.setdefault(value.row, run) is not run:
                raise InputError(f"{value.row} comes from more than one run")

    result = []
    for row in rows:
        run = source.get(row.name)
        values = [value for value in run.values if value.row == row.name] if run else []
        cells, views = {}, {}
        for corner in corners:
            here = [value for value in values if value.corner == corner]
            if not here:
                continue
            cells[corner] = corner_text(row, here)
            if row.figure.startswith(TRANSISTOR_FIGURES):
                views[corner] = "extracted"
            elif row.bench in FIXED_VIEWS:
                views[corner] = FIXED_VIEWS[row.bench]
            else:
                views[corner] = ", ".join(sorted(set().union(*(run_views(run, row.bench, value) for value in here))))
        if len(cells) != len({value.corner for value in values}):
            raise InputError(f"{row.name} has figures at a corner that no configuration names")

        if run is None:
            # A row that a run judged without a figure (not measured) is still
            # in its table.
            run = next((other for other in runs if row.about in other.statuses), None)
            status = strip_view(run.statuses[row.about]) if run else "not run"
            if run and not status.startswith("not measured"):
                raise InputError(f"{run.folder}: table.md judges {row.name}, but values.csv holds no figure of it")
        else:
            status = run.statuses.get(row.about, run.statuses.get(row.name))
            if status is None:
                raise InputError(f"{run.folder / 'spec' / 'table.md'} has no line for {row.name}")
            status = strip_view(status)
        if row.name in pending:
            status = "pending"
        result.append(Figure(row, cells, views, status, run.folder.name if run else ""))
    return result


# MODEL

def read_draws(path):
    """Draws of the model, one a line, with the columns seed, irr_min_db and irr_2m_db."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing: run make model")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [name.strip() for name in lines[0]] != DRAW_COLUMNS:
        raise InputError(f"{path}: the header is not {','.join(DRAW_COLUMNS)}")
    draws = []
    for line_number, fields in enumerate(lines[1:], start=2):
        try:
            seed, irr_min, irr_2m = fields
            draws.append((int(seed), float(irr_min), float(irr_2m)))
        except ValueError:
            raise InputError(f"{path}, line {line_number}: cannot read {','.join(fields)}") from None
    data = np.array(draws, dtype=float).reshape(-1, 3)
    if data.shape[0] == 0 or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: no draws, or draws that are not numbers")
    if np.unique(data[:, 0]).size != data.shape[0]:
        raise InputError(f"{path}: a seed is drawn twice")
    return {name: data[:, k] for k, name in enumerate(DRAW_COLUMNS)}


def read_summary(path):
    """The model's figures: every number in summary.json, nested names joined by dots."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing: run make model")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(content, dict):
        raise InputError(f"{path} holds no object")
    flat = {}

    def walk(prefix, value):
        if isinstance(value, dict):
            for key, inner in value.items():
                walk(f"{prefix}.{key}" if prefix else key, inner)
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            flat[prefix] = float(value)

    walk("", content)
    if not flat:
        raise InputError(f"{path} holds no figure")
    return {"figures": flat, "commit": content.get("commit", "not recorded"), "date": run_date(path)}


def read_model(folder, corners):
    """Summary and draws of the model at each corner that it was run at; the typical corner must be there."""
    folder = Path(folder)
    found = [corner for corner in corners if (folder / corner).is_dir()]
    if MODEL_CORNER not in found:
        raise InputError(f"{folder / MODEL_CORNER} is missing: run make model")
    return {corner: {"draws": read_draws(folder / corner / "draws.csv"), **read_summary(folder / corner / "summary.json")}
            for corner in found}


def draw_statistics(draws):
    irr_min, irr_2m = draws["irr_min_db"], draws["irr_2m_db"]
    return {
        "draws": irr_min.size,
        "irr_min_lowest": float(np.min(irr_min)),
        "irr_min_median": float(np.median(irr_min)),
        "irr_2m_lowest": float(np.min(irr_2m)),
        "irr_2m_mean": float(np.mean(irr_2m)),
        "irr_2m_sigma": float(np.std(irr_2m, ddof=1)) if irr_2m.size > 1 else 0.0,
    }


# PORTS

def port_table(readme):
    """The port table of the README, as it stands."""
    text = Path(readme).read_text()
    match = re.search(r"^## Ports\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    table = [line for line in (match.group(1).splitlines() if match else []) if line.startswith("|")]
    if len(table) < 3 or not table[0].startswith("| port "):
        raise InputError(f"{readme} has no port table under its Ports heading")
    return table


# DOCUMENT

GENERATED = ("<!-- Generated by `make datasheet` (sasir/datasheet.py) from the runs listed under Runs. "
             "Edit the generator, not this file. -->")

DESCRIPTION = """\
SASIR is a 2 MHz low-IF image-reject polyphase filter for the 433 MHz receiver of a keyless-entry and \
tyre-pressure chip, on IHP SG13G2. Four NMOS source followers buffer the quadrature phases of the IF signal \
into a three-stage passive RC polyphase core with poles near 1.08, 1.73 and 2.77 MHz, and two source-degenerated \
PMOS differential pairs sum the filtered I and Q paths into one differential output.

Each core resistor is an rppd string in parallel with triode NMOS fingers, so one gate voltage moves every pole. \
A tuning loop servoes a replica resistor against a switched-capacitor resistor clocked at 8 MHz from the 32 MHz \
reference, so the RC products follow the clock and a capacitor ratio. A two-bit coarse code, chosen by the \
control logic from a window comparator on the gate voltage, keeps the loop in range from -40 to 125 C, and \
ready is asserted once the code has held and the loop is in lock."""

FIGURES_NOTE = """\
Every figure was printed by one of the runs listed under Runs. The view says what that run simulated: \
extracted when its cells held Magic's netlist of the core (sasir_ppf), schematic when they held the core's \
schematic or no core at all, model for the Python model, RTL for the logic's own testbench in Icarus and \
routed logic for the OpenROAD flow's timing and checks. Each corner shows the worst figure against the \
limit, and a mismatch row the worst of its samples. The loop and noise figures are estimates from small-signal \
runs on the averaged switched capacitor."""

CONFIG_TITLES = {"sasir": "Whole IP", "sasir_core": "Core alone"}


def table(header, lines):
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    rows += ["| " + " | ".join(str(cell).replace("|", "/") for cell in line) + " |" for line in lines]
    return "\n".join(rows)


def figure_line(entry, corners):
    views = sorted(set(entry.views.values()))
    shown = views[0] if len(views) == 1 else ", ".join(f"{view_} at {corner}" for corner, view_ in entry.views.items())
    return [f"`{entry.row.name}`", entry.row.about, entry.row.limit(),
            *[entry.cells.get(corner, "") for corner in corners], shown, entry.status, entry.run]


def model_section(model):
    if model is None:
        return ["The model's output (build/model) was not there when this sheet was made."]
    lines = []
    for corner, content in model.items():
        stats = draw_statistics(content["draws"])
        lines.append([corner, stats["draws"], f"{stats['irr_min_lowest']:.2f} dB", f"{stats['irr_min_median']:.2f} dB",
                      f"{stats['irr_2m_lowest']:.2f} dB", f"{stats['irr_2m_mean']:.2f} dB",
                      f"{stats['irr_2m_sigma']:.2f} dB", f"model {corner}"])
    text = ["These figures come from the draws of the Python model (make model), not from a simulation of "
            "the transistors.", "",
            table(["corner", "draws", "lowest rejection, 1 to 3 MHz", "median", "lowest at 2 MHz", "mean at 2 MHz",
                   "sigma at 2 MHz", "run"], lines), "",
            "The model's summary gives these figures as well:", ""]
    summary = [[corner, f"`{name}`", f"{value:.4g}", "model"] for corner, content in model.items()
               for name, value in content["figures"].items()]
    text.append(table(["corner", "figure", "value", "view"], summary))
    return text


def runs_section(runs, model, partial):
    lines = [[run.folder.name, f"signoff/{run.config}.toml", run.verdict, run.commit, run.date] for run in runs]
    lines += [[f"model {corner}", "make model", "", content["commit"], content["date"]]
              for corner, content in (model or {}).items()]
    text = [table(["run", "configuration", "verdict", "commit", "date"], lines)]
    text += ["", "The commit of a sign-off run is the newest one whose files equal the inputs that its report "
             "hashed. The date is that of the run's report (of the model's summary for the model)."]
    if partial:
        text += ["", "This sheet was made from benches run one at a time with `signoff sim`, not from a whole "
                 "sign-off run. A row marked not run was not simulated, and `signoff sim` records no commit."]
    return text


def render(rows, corners, entries, ports, model, plots, runs, others, partial):
    out = [GENERATED, "", "# SASIR datasheet", "", DESCRIPTION, "", "## Ports", "", *ports, "",
           "## Figures", "", FIGURES_NOTE]
    groups = list(dict.fromkeys((entry.row.config, entry.row.locked) for entry in entries))
    for config, locked in groups:
        group = [entry for entry in entries if (entry.row.config, entry.row.locked) == (config, locked)]
        heading = f"{CONFIG_TITLES.get(config, config)}, rows of the {'specification' if locked else 'design'}"
        out += ["", f"### {heading}", "",
                table(["row", "figure", "limit", *corners, "view", "status", "run"],
                      [figure_line(entry, corners) for entry in group])]
    out += ["", "## Model", "", *model_section(model), "", "## Plots", ""]
    for file, caption in plots:
        out += [f"![{Path(file).stem}]({file})", "", f"*{caption}*", ""] if file else [caption, ""]
    out += ["## Runs", "", *runs_section(runs, model, partial), ""]
    if others:
        out += ["## Open items", "", "signoff/pending lists these items, rows marked pending above among them:", ""]
        out += [f"- `{key}`: {reason}" for key, reason in others] + [""]
    text = "\n".join(out)
    return re.sub(r"\n{3,}", "\n\n", text)


def plot_captions(context, out_folder, partial):
    from sasir import plots
    captions = []
    for name, (file, locate, _) in plots.PLOTS.items():
        path = Path(out_folder) / file
        try:
            caption = locate(context, name).caption
        except InputError:
            if not partial:
                raise
            captions.append((None, f"The {name} plot was not made: its input was not there."))
            continue
        if not path.is_file():
            if not partial:
                raise InputError(f"{path} is missing: run make plots")
            captions.append((None, f"The {name} plot was not made."))
            continue
        captions.append((file, caption))
    layout = Path(out_folder) / "layout.png"
    if not layout.is_file():
        raise InputError(f"{layout} is missing: run make picture")
    captions.append(("layout.png", "The drawn core (sasir_ppf), rendered by make picture from the layout that "
                                   "make layout draws (layout)."))
    return captions


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sasir.datasheet")
    parser.add_argument("--run", action="append", help="a run folder, once for each (default: the last sign-off)")
    parser.add_argument("--model", default=MODEL)
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--partial", action="store_true",
                        help="accept run folders of signoff sim, rows not run and a missing model")
    arguments = parser.parse_args(argv)
    from sasir import plots
    try:
        context = plots.context_of(arguments.run or RUNS, arguments.model, arguments.partial)
        rows = list(context.rows.values())
        pending, others = read_pending(ROOT / PENDING)
        entries = figures(rows, context.corners, context.runs, pending)
        missing = [entry.row.name for entry in entries if entry.status == "not run"]
        if missing and not arguments.partial:
            raise InputError(f"no run holds {', '.join(missing)}")
        if arguments.partial and not (Path(arguments.model) / MODEL_CORNER).is_dir():
            model = None
        else:
            model = read_model(arguments.model, context.corners)
        out = Path(arguments.out)
        text = render(rows, context.corners, entries, port_table(ROOT / README), model,
                      plot_captions(context, out.parent, arguments.partial), context.runs, others, arguments.partial)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(out)
    return 0


if __name__ == "__main__":
    # Run the module by its own name, because sasir.plots imports it so and
    # both must raise and catch the same InputError.
    from sasir import datasheet
    sys.exit(datasheet.main(sys.argv[1:]))
