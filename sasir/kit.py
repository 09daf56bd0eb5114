"""IHP SG13G2 corners and ngspice set-up for runs made outside signoff."""
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

PROCESS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def corner(name):
    """tt_1v20_27 and ss_1v08_m40 style names, passives following the process unless _rwcs etc. is added."""
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(\d)v(\d\d)_(m?\d+)(?:_r(typ|bcs|wcs))?(?:_c(typ|bcs|wcs))?", name)
    if not match:
        raise ValueError(f"unknown corner {name!r}")
    process, units, hundredths, temp, res, cap = match.groups()
    passive = PASSIVES[process]
    temp = -float(temp[1:]) if temp.startswith("m") else float(temp)
    return Corner(name, process, int(units) + int(hundredths) / 100, temp, res or passive, cap or passive)


def configured_cells(config=ROOT / "signoff/sasir.toml"):
    """The [[cell]] tables of the sign-off configuration, in its order."""
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    if not cells:
        raise ValueError(f"{config} lists no [[cell]]")
    return cells


def leaf_cells(config=ROOT / "signoff/sasir.toml"):
    """Names of the leaf cells that the sign-off configuration lists, in its order."""
    return [cell["name"] for cell in configured_cells(config)]


def leaf_schematics(config=ROOT / "signoff/sasir.toml"):
    """The schematic files of those cells, a drawn cell's subcircuits with it."""
    files = []
    for cell in configured_cells(config):
        schematic = cell["schematic"]
        files += [schematic] if isinstance(schematic, str) else schematic
    return [ROOT / name for name in files]


def leaf_netlist_text(config=ROOT / "signoff/sasir.toml"):
    """The configured cells as signoff simulates them: a drawn cell's extracted netlist, the others' schematics."""
    parts = []
    for cell in configured_cells(config):
        if "extracted" in cell:
            extracted = ROOT / cell["extracted"]
            if not extracted.is_file():
                raise RuntimeError(f"{extracted} is missing: run make extracted")
            parts.append(extracted.read_text())
        else:
            schematic = cell["schematic"]
            parts += [(ROOT / name).read_text() for name in ([schematic] if isinstance(schematic, str) else schematic)]
    return "\n".join(parts)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise RuntimeError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def header(name, mismatch=False, seed=1):
    """Model sections, temperature and vdd for one corner, as signoff writes them."""
    c = corner(name)
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    tail = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib {PROCESS[c.process]}{tail}",
        f".lib {models}/cornerRES.lib res_{c.res}{tail}",
        f".lib {models}/cornerCAP.lib cap_{c.cap}{tail}",
        f".option seed={seed}",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """A .spiceinit that loads the kit's OSDI models, one thread a run."""
    osdi = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, title="sasir run"):
    """Run one deck (without its title line) in its own folder; returns the log text. A simulator error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(f"* {title}\n" + deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    return log
