import subprocess
import sys

import numpy as np
import pytest

from sasir import kit, tables


def test_typical_tables(tmp_path):
    folder = tables.build("tt_1v20_27", root=tmp_path)
    nmos = tables.load("tt_1v20_27", "nmos", root=tmp_path)
    long = (nmos["l_um"] == 10) & np.isclose(nmos["vgs"], 0.4)
    short = (nmos["l_um"] == 0.13) & np.isclose(nmos["vgs"], 0.4)
    assert 0.1 < nmos["vth"][long][0] < 0.35
    assert 0.35 < nmos["vth"][short][0] < 0.6
    assert nmos["gm_gds"][long][0] > nmos["gm_gds"][short][0]

    weak = (nmos["l_um"] == 1) & np.isclose(nmos["vgs"], 0.1)
    strong = (nmos["l_um"] == 1) & np.isclose(nmos["vgs"], 1.0)
    assert nmos["gm_id"][weak][0] > 20 > 5 > nmos["gm_id"][strong][0]

    triode = tables.load("tt_1v20_27", "triode", root=tmp_path)
    pick = (triode["l_um"] == 10) & np.isclose(triode["vsb"], 0.35) & np.isclose(triode["vds"], 0.001)
    conductance = np.interp(0.2, triode["vov"][pick], triode["g_per_square"][pick])
    assert 30e-6 < conductance < 150e-6
    assert (folder / "pmos.csv").is_file()


def test_garbled_corner_fails():
    result = subprocess.run([sys.executable, "-m", "sasir.tables", "--corner", "tt_1v2_27"],
                            cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown corner" in result.stderr


def test_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "deck", lambda model, triode: ("xbroken a b no_such_cell\n.end\n", []))
    with pytest.raises(RuntimeError):
        tables.build("tt_1v20_27", root=tmp_path)


def test_leaf_cells_read_from_the_configuration(tmp_path):
    assert "sasir_loopamp" in kit.leaf_cells()
    config = tmp_path / "empty.toml"
    config.write_text('include = "x.toml"\n')
    with pytest.raises(ValueError):
        kit.leaf_cells(config)
    config.write_text("[[cell]\nname = ")
    with pytest.raises(Exception):
        kit.leaf_cells(config)
