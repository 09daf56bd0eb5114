import subprocess
import sys

import gdstk
import pytest

from sasir import kit, kitrules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# A pSD tie with its Metal1 pad at the origin, so that every layout has something to measure
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (METAL1, (0, 0, 2, 2))]


def write(folder, boxes, name="sasir_ppf"):
    cell = gdstk.Cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def run(capsys, path, *options):
    code = kitrules.main([str(path), *options])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    markers = [line for line in out.splitlines() if " = " not in line]
    return code, figures, markers


def pair(layer, wide, narrow, space, run_length, offset=0.0):
    """A wide line and a narrow one beside it, the narrow one slid along by offset."""
    length = run_length + offset
    return [(layer, (0, 10, wide, 10 + length)),
            (layer, (wide + space, 10 + offset, wide + space + narrow, 10 + offset + length))]


def nplus_at(x, width=2.0):
    return [(ACTIV, (x, 0, x + width, 2))]


# CLEAN LAYOUT
def test_clean_layout_passes(tmp_path, capsys):
    boxes = TIE + nplus_at(8) + [
        (NWELL, (30, -5, 50, 10)),
        (ACTIV, (32, 0, 34, 2)),  # N-well tap, not N+ in PWell
        (ACTIV, (40, 0, 42, 2)), (PSD, (39.8, -0.2, 42.2, 2.2)),  # P+ in the well
        (METAL1, (2.3, 0, 2.46, 2)),
        (METAL2, (0, 5, 0.39, 10)), (METAL2, (0.61, 5, 0.81, 10)),
    ]
    code, figures, markers = run(capsys, write(tmp_path, boxes))
    assert code == 0
    assert figures == {"lu_b_violations": 0, "wide_metal_violations": 0}
    assert markers == []


# LU.b
@pytest.mark.parametrize("space, count", [(25, 1), (15, 0)])
def test_nplus_against_its_only_tie(tmp_path, capsys, space, count):
    code, figures, markers = run(capsys, write(tmp_path, TIE + nplus_at(2 + space)))
    assert code == 0
    assert figures["lu_b_violations"] == count
    assert len(markers) == count
    assert all(marker.startswith("LU.b at") for marker in markers)


@pytest.mark.parametrize("space, code", [(25, 1), (15, 0)])
def test_strict_run_fails_on_a_broken_rule(tmp_path, capsys, space, code):
    assert run(capsys, write(tmp_path, TIE + nplus_at(2 + space)), "--strict")[0] == code


def test_nplus_half_inside_the_reach_fails_by_its_far_half(tmp_path, capsys):
    path = write(tmp_path, TIE + nplus_at(12, width=20))
    code, figures, markers = run(capsys, path)
    assert code == 0
    assert figures["lu_b_violations"] == 1
    regions, dbu = kitrules.read_layers(path)
    (violation,) = kitrules.tie_reach_violations(regions["Activ"], regions["pSD"], regions["NWell"], dbu)
    assert violation.x == pytest.approx(27, abs=0.05)
    assert float(violation.detail.split()[0]) == pytest.approx(20, abs=0.1)


def test_tie_inside_nwell_does_not_count(tmp_path, capsys):
    boxes = TIE + [(NWELL, (-1, -1, 3, 3))] + nplus_at(7)
    code, figures, markers = run(capsys, write(tmp_path, boxes))
    assert figures["lu_b_violations"] == 1


# WIDE METAL SPACING
@pytest.mark.parametrize("case, boxes, rules", [
    ("metal1 fails", pair(METAL1, 0.5, 0.16, 0.20, 2.0), ["M1.e"]),
    ("metal1 wide enough space", pair(METAL1, 0.5, 0.16, 0.23, 2.0), []),
    ("metal1 short run", pair(METAL1, 0.5, 0.16, 0.20, 0.8, offset=1.2), []),
    ("metal1 line not wider than 0.3", pair(METAL1, 0.3, 0.16, 0.20, 2.0), []),
    ("metal3 fails", pair(METAL3, 0.5, 0.2, 0.22, 2.0), ["M3.e"]),
    ("metal2 plate fails", pair(METAL2, 12, 0.2, 0.5, 15), ["M2.f"]),
    ("metal2 plate passes", pair(METAL2, 12, 0.2, 0.7, 15), []),
    ("topmetal2 long run fails", pair(TOPMETAL2, 6, 2, 4, 60), ["TM2.bR"]),
    ("topmetal2 short run passes", pair(TOPMETAL2, 6, 2, 4, 40), []),
])
def test_wide_metal_spacing(tmp_path, capsys, case, boxes, rules):
    code, figures, markers = run(capsys, write(tmp_path, TIE + boxes))
    assert code == 0
    assert figures["wide_metal_violations"] == len(rules), case
    assert [marker.split()[0] for marker in markers] == rules


# REFUSALS
def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sasir.kitrules", str(tmp_path / "none.gds")],
                            cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_missing_cell_fails(tmp_path, capsys):
    path = write(tmp_path, TIE)
    assert kitrules.main([str(path), "--cell", "sasir_core"]) != 0
    assert "no cell sasir_core" in capsys.readouterr().err
    assert kitrules.main([str(path), "--cell", "sasir_ppf"]) == 0


def test_nothing_to_measure_fails(tmp_path, capsys):
    assert kitrules.main([str(write(tmp_path, [(METAL1, (0, 0, 2, 2))]))]) != 0
    assert "no Activ" in capsys.readouterr().err
    assert kitrules.main([str(write(tmp_path, TIE[:2]))]) != 0
    assert "no metal" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    assert kitrules.main([str(path)]) != 0
    assert "cannot read" in capsys.readouterr().err
