import pytest

from sasir import codes, kit

INSIDE = (False, False)
UP = (True, False)
DOWN = (False, True)


def table(**readings):
    return {int(code[-1]): reading for code, reading in readings.items()}


def test_search_holds_inside_the_window():
    assert codes.search(table(c0=DOWN, c1=DOWN, c2=INSIDE, c3=UP)) == 2


def test_search_steps_down_until_inside():
    assert codes.search(table(c0=INSIDE, c1=INSIDE, c2=DOWN, c3=DOWN)) == 1
    assert codes.search(table(c0=INSIDE, c1=DOWN, c2=DOWN, c3=DOWN)) == 0


def test_search_steps_up_until_inside():
    assert codes.search(table(c0=UP, c1=UP, c2=UP, c3=INSIDE)) == 3


def test_search_stops_at_the_ends():
    assert codes.search(table(c0=UP, c1=UP, c2=UP, c3=UP)) == 3
    assert codes.search(table(c0=DOWN, c1=DOWN, c2=DOWN, c3=DOWN)) == 0


def test_search_holds_when_both_comparators_read():
    assert codes.search(table(c0=INSIDE, c1=INSIDE, c2=(True, True), c3=INSIDE)) == 2


def test_search_reports_a_cycle():
    with pytest.raises(ValueError, match="cycles"):
        codes.search(table(c0=INSIDE, c1=UP, c2=DOWN, c3=INSIDE))


def test_search_needs_every_code_it_visits():
    with pytest.raises(KeyError):
        codes.search(table(c2=DOWN, c3=INSIDE))


LINE = ("POINT vtune=0.73 s=0.361 lock_mv=0.06 up=0.0 dn=1.32 half=0.66 lower_mv=-18.3 upper_mv=511.0 "
        "overdrive_mv=94.9")


def test_parse_point_reads_every_figure():
    point = codes.parse_point("noise\n" + LINE + "\nmore noise\n")
    assert point["vtune"] == pytest.approx(0.73)
    assert point["lower_mv"] == pytest.approx(-18.3)
    assert point["overdrive_mv"] == pytest.approx(94.9)
    assert point["up"] is False
    assert point["dn"] is True


def test_parse_point_rejects_a_missing_line():
    with pytest.raises(ValueError, match="no POINT"):
        codes.parse_point("vtune_ac = 0.7\n")


def test_parse_point_rejects_a_missing_figure():
    with pytest.raises(ValueError, match="lower_mv"):
        codes.parse_point(LINE.replace("lower_mv=-18.3 ", ""))


def test_parse_point_rejects_a_garbled_value():
    with pytest.raises(ValueError):
        codes.parse_point(LINE.replace("vtune=0.73", "vtune=0.7x3"))
    with pytest.raises(ValueError, match="not a number"):
        codes.parse_point(LINE.replace("upper_mv=511.0", "upper_mv=nan"))


def test_crossings_cover_both_ends_of_every_range():
    names = codes.crossings()
    assert len(names) == len(set(names)) == 17
    corners = [kit.corner(name) for name in names[1:]]
    assert {(c.process, c.temp, c.vdd) for c in corners} == {
        (p, t, v) for p in ("ss", "ff") for t in (-40.0, 125.0) for v in (1.08, 1.32)}
    fast_cold = kit.corner("ff_1v32_m40")
    assert (fast_cold.res, fast_cold.cap) == ("bcs", "bcs")
    assert sum(1 for c in corners if c.process == "ss" and c.res == "bcs") == 4
    assert sum(1 for c in corners if c.process == "ff" and c.res == "wcs") == 4
