import pytest

from sasir import biasloop

CELLS = """* cells
.subckt sasir_other a b
xm2 a b a a sg13_lv_nmos w=1u l=1u
.ends
.subckt sasir_bias vdd vss en vbn vbp
xm1 drive ref vss vss sg13_lv_nmos w=8u l=8u
xm2 mirror drive ref vss sg13_lv_nmos w=16u l=2u
xc1 drive vss cap_cmim w=36.5u l=36.5u
.ends
"""


def test_probe_breaks_only_the_follower_gate():
    text, node = biasloop.probed(CELLS)
    assert node == "drive"
    lines = text.splitlines()
    assert "xm2 mirror loop_load ref vss sg13_lv_nmos w=16u l=2u" in lines
    assert "vprobe_loop drive loop_load dc 0 ac 0" in lines
    assert "iprobe_loop 0 drive dc 0 ac 0" in lines
    assert "xm1 drive ref vss vss sg13_lv_nmos w=8u l=8u" in lines
    assert "xm2 a b a a sg13_lv_nmos w=1u l=1u" in lines
    assert lines.index("vprobe_loop drive loop_load dc 0 ac 0") < lines.index(".ends", 4)


def test_probe_needs_the_cell_and_the_device():
    with pytest.raises(ValueError):
        biasloop.probed(CELLS.replace("sasir_bias", "sasir_bias2"))
    with pytest.raises(ValueError):
        biasloop.probed(CELLS.replace("xm2 mirror", "xm9 mirror"))


def test_ac_deck_keeps_the_netlist_and_drops_the_control():
    run = "* run\n.include cells.spice\nvdd vdd 0 dc 1.2\n.control\ntran 1n 1u\n.endc\n.end\n"
    deck = biasloop.ac_deck(run, "cells_probed.spice", "drive")
    assert ".include cells_probed.spice" in deck and "tran" not in deck
    assert deck.count("ac dec") == 2
    assert "alter v.xdut.vprobe_loop acmag=1" in deck and "alter i.xdut.iprobe_loop acmag=1" in deck
    with pytest.raises(ValueError):
        biasloop.ac_deck(run.replace("cells.spice", "other.spice"), "cells_probed.spice", "drive")


def test_printed_value_missing_fails():
    assert biasloop.printed("op_iref_ua = 5.01\n", "op_iref_ua") == pytest.approx(5.01)
    with pytest.raises(ValueError):
        biasloop.printed("op_iref = 5.01\n", "op_iref_ua")
