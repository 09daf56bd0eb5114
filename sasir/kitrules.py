import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP, LAYOUT RULES 7.2
TIE_REACH = 20.0  # um
REACH_SIDES = 64

# WIDE METAL, LAYOUT RULES 5.16, 5.17 AND 5.25 (rule, layer, width above, run above, space, um)
WIDE_METAL_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),  # also checked inside IND regions
]


@dataclass
class Violation:
    rule: str
    x: float  # marker centre, um
    y: float
    detail: str

    def __str__(self):
        return f"{self.rule} at x {self.x:.3f} y {self.y:.3f} um: {self.detail}"


def read_layers(path, cell=None):
    """The flattened regions of the named cell, or of the only top cell, and the database unit in um."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise ValueError(f"{path} has {len(tops)} top cells ({names}), so name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path} has no cell {cell}")

    layers = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, **METALS}
    regions = {}
    for name, (layer, datatype) in layers.items():
        # Shapes are copied in, because a region made on the layout's own iterator
        # reads the layout lazily and empties once the layout is released.
        regions[name] = db.Region()
        index = layout.find_layer(layer, datatype)
        if index is not None:
            regions[name].insert(top.begin_shapes_rec(index))
    return regions, layout.dbu


def reach_polygon(radius):
    """A regular polygon whose vertices lie inside the circle of the given radius (database units)."""
    # Vertices are rounded towards the centre, so the reach never exceeds the rule.
    points = []
    for k in range(REACH_SIDES):
        angle = 2 * math.pi * k / REACH_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.b
def tie_reach_violations(activ, psd, nwell, dbu, reach=TIE_REACH):
    """Every N+ Activ area in PWell with a part farther than the reach from every pSD-PWell tie.

    Ties are grown by a 64-sided polygon inside the reach circle, so along some directions the
    reach falls short of the rule by up to 25 nm. That can only add markers."""
    nplus = (activ - psd - nwell).merged()
    ties = (activ & psd) - nwell
    covered = ties.minkowski_sum(reach_polygon(round(reach / dbu)))
    beyond = nplus - covered

    violations = []
    for area in nplus.interacting(beyond).each():
        part = beyond & db.Region(area)
        centre = part.bbox().center()
        violations.append(Violation(
            "LU.b", centre.x * dbu, centre.y * dbu,
            f"{part.area() * dbu**2:.3f} um2 of N+ Activ beyond {reach:g} um of a pSD tie"))
    return violations


# WIDE METAL SPACING
def wide_part(metal, width, dbu):
    """The part of the metal that is wider than the width, found by an opening of half the width.

    A line exactly as wide as the width vanishes in the shrink, as the rule wants. Off the
    Manhattan grid, sizing cuts corners, so a wide 45 degree line can lose a little at its ends."""
    half = round(width / dbu / 2)
    return metal.merged().sized(-half).sized(half) & metal


def wide_space_violations(metal, rule, width, run, space, dbu):
    """Edge pairs closer than the space over a parallel run above the run, where one edge lies on a wide part.

    The run is that of the whole pair, of which only a part need lie on the wide line. That can
    only add markers."""
    if metal.is_empty():
        return []
    wide = wide_part(metal, width, dbu)
    if wide.is_empty():
        return []

    # projection metrics, corners left out
    pairs = metal.merged().space_check(round(space / dbu), False, db.Region.Projection, None,
                                       round(run / dbu) + 1)

    violations = []
    for pair in pairs.each():
        if all((db.Edges(edge) & wide).length() == 0 for edge in (pair.first, pair.second)):
            continue
        centre = pair.bbox().center()
        shared = min(pair.first.length(), pair.second.length())
        violations.append(Violation(
            rule, centre.x * dbu, centre.y * dbu,
            f"space {pair.distance() * dbu:.3f} um over {shared * dbu:.3f} um beside a line wider than "
            f"{width:g} um, {space:g} um needed"))
    return violations


def wide_metal_violations(regions, dbu):
    violations = []
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        violations += wide_space_violations(regions[layer], rule, width, run, space, dbu)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sasir.kitrules",
                                     description="LU.b and wide-metal spacing of a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to flatten (default: the only top cell)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any rule is broken")
    arguments = parser.parse_args(argv)

    try:
        regions, dbu = read_layers(arguments.gds, arguments.cell)
    except ValueError as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 2

    # Nothing to measure
    if regions["Activ"].is_empty():
        print(f"kitrules: {arguments.gds} has no Activ ({ACTIV[0]}/{ACTIV[1]})", file=sys.stderr)
        return 2
    if all(regions[layer].is_empty() for layer in METALS):
        print(f"kitrules: {arguments.gds} has no metal", file=sys.stderr)
        return 2

    latchup = tie_reach_violations(regions["Activ"], regions["pSD"], regions["NWell"], dbu)
    spacing = wide_metal_violations(regions, dbu)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_metal_violations = {len(spacing)}")
    for violation in latchup + spacing:
        print(violation)
    return 1 if arguments.strict and (latchup or spacing) else 0


if __name__ == "__main__":
    sys.exit(main())
