import os
import sys
import tempfile

import gdstk

# SG13G2 LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
MIM = (36, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def pcells(requests):
    """Draw kit PCells with KLayout and return them as gdstk cells.

    requests maps our own cell name to (PCell name, parameters)."""
    import klayout.db as db

    sys.modules["pya"] = db
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    for path in (python, os.path.join(python, "pycell4klayout-api/source/python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, parameters) in requests.items():
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcells.gds")
        layout.write(path)
        library = gdstk.read_gds(path)
    cells = {cell.name: cell for cell in library.cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    return {name: cells[name] for name in requests}
