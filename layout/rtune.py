import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# STAGES
# Triode rows from the bottom, each (gate, devices in the row). A gate's stack
# goes on in the next row until it holds `series` devices.
STAGES = {
    1: {"segments": 8, "series": 2, "fingers": (3, 3, 6, 12),
        "rows": ((0, 2), (1, 2), (2, 1), (2, 1), (3, 1), (3, 1))},
    2: {"segments": 12, "series": 1, "fingers": (1, 1, 2, 4),
        "rows": ((0, 1), (1, 1), (2, 1), (3, 1))},
    3: {"segments": 18, "series": 3, "fingers": (2, 2, 4, 8),
        "rows": ((0, 3), (1, 3), (2, 3), (3, 1), (3, 1), (3, 1))},
}

# STRING
SEGMENT = (2.0, 22.94)  # rppd width and length, um
PITCH = 3.0
STRING_X = 1.0  # left dummy
STRING_Y = 1.8  # bottom of every body
HEAD = (0.13, 0.43)  # Metal1 of a head, beyond the body

# TRIODES
FINGER = (0.17, 4.0)  # nmos finger width and length, um
HEAD_STEP = FINGER[1] + 0.44  # PCell pitch of source and drain heads
LOWER = (-0.5, -0.2)  # Metal1 bus of the even heads, from the device's origin
UPPER = (0.92, 1.22)  # Metal1 bus of the odd heads
STRAP = (0.39, 0.64)  # GatPoly across the finger ends
GATE_Y = 0.515
ROWS = 6
ROW_Y = 27.3
ROW_PITCH = 1.9
TRUNK_A = 1.6
GATE_X = 2.5
GATE_PITCH = 0.6
DEVICE_X = GATE_X + (ROWS - 1) * GATE_PITCH + 0.8
DEVICE_GAP = 0.6
EDGE = 2.3  # from the end of the longest row to the cell's right side

# TIES
TIE_Y = 25.85
TIE_STEP = 15.0
VSS_LINE = (TIE_Y + 0.1, TIE_Y + 0.7)

# INTERFACE
JOG_Y = round(ROW_Y + (ROWS - 1) * ROW_PITCH + 1.7, 3)
LINE_Y = round(JOG_Y + 0.7, 3)
HEIGHT = LINE_Y + 4.0
STUB_Y = round(STRING_Y + SEGMENT[1] + sum(HEAD) / 2, 3)


def device_length(fingers):
    return fingers * HEAD_STEP + 0.3


def row_length(stage, gate, count):
    return count * device_length(STAGES[stage]["fingers"][gate]) + (count - 1) * DEVICE_GAP


def cell_width(stage):
    spec = STAGES[stage]
    string = STRING_X + (spec["segments"] + 1) * PITCH + SEGMENT[0] + 1.0
    rows = max(row_length(stage, gate, count) for gate, count in spec["rows"])
    return math.ceil(max(string, DEVICE_X + rows + EDGE) * 10) / 10


GEOMETRY = {
    "height": HEIGHT,
    "width": {stage: cell_width(stage) for stage in STAGES},
    "vss": (0.0, 1.0),
    "ab": (round(STUB_Y - 0.25, 3), round(STUB_Y + 0.25, 3)),
    **{f"g{gate}": (round(LINE_Y + gate, 3), round(LINE_Y + gate + 0.5, 3)) for gate in range(4)},
}


# SHAPES
box = kit.box


def via1(cell, x, y):
    box(cell, kit.VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell, part, x, y):
    # The PCells' own pin shapes are left out, so the ports are only where the
    # levels above label them.
    for polygon in part.polygons:
        if polygon.datatype != 2:
            cell.add(polygon.copy().translate(x, y))


def parts(stage):
    requests = {
        "segment": ("rppd", {"w": f"{SEGMENT[0]}u", "l": f"{SEGMENT[1]}u", "b": 0}),
        "tie": ("ptap1", {}),
    }
    for fingers in set(STAGES[stage]["fingers"]):
        width = f"{fingers * FINGER[0]:.2f}u"
        requests[f"triode{fingers}"] = ("nmos", {"w": width, "l": f"{FINGER[1]:g}u", "ng": fingers})
    return kit.pcells(requests)


# RAILS AND PORTS
def rails(cell, width):
    box(cell, kit.METAL2, 0, GEOMETRY["vss"][0], width, GEOMETRY["vss"][1])
    for gate in range(4):
        box(cell, kit.METAL2, 0, GEOMETRY[f"g{gate}"][0], width, GEOMETRY[f"g{gate}"][1])


# RPPD STRING
def string(cell, stage, part, width):
    segments = STAGES[stage]["segments"]
    bottom = (STRING_Y - HEAD[1], STRING_Y - HEAD[0])
    top = (STRING_Y + SEGMENT[1] + HEAD[0], STRING_Y + SEGMENT[1] + HEAD[1])
    columns = [STRING_X + column * PITCH for column in range(segments + 2)]
    for x in columns:
        place(cell, part, x, STRING_Y)

    # Serpentine: bottom straps after even segments, top straps after odd ones,
    # so a and b both end on top heads.
    for index in range(segments - 1):
        left = columns[index + 1]
        heads = bottom if index % 2 == 0 else top
        box(cell, kit.METAL1, left + 0.02, heads[0], left + PITCH + SEGMENT[0] - 0.02, heads[1])

    # Dummies: Metal1 over the body joins both heads to the vss rail and line.
    for x in (columns[0], columns[-1]):
        middle = x + SEGMENT[0] / 2
        box(cell, kit.METAL1, middle - 0.25, 0.25, middle + 0.25, VSS_LINE[1])
        via1(cell, middle, 0.5)

    # a and b stubs
    first, last = columns[1], columns[-2]
    for x in (first, last):
        via1(cell, x + 0.6, STUB_Y)
        via1(cell, x + 1.4, STUB_Y)
    box(cell, kit.METAL2, 0, STUB_Y - 0.25, first + SEGMENT[0] - 0.02, STUB_Y + 0.25)
    box(cell, kit.METAL2, last + 0.02, STUB_Y - 0.25, width, STUB_Y + 0.25)


# SUBSTRATE TIES
def ties(cell, part, width):
    count = math.ceil((width - 4.8) / TIE_STEP) + 1
    step = (width - 4.8) / (count - 1)
    for index in range(count):
        place(cell, part, round(2.0 + index * step, 2), TIE_Y)
    box(cell, kit.METAL1, 0.6, VSS_LINE[0], width - 0.6, VSS_LINE[1])


# TRIODE ROWS
def gate_contact(cell, x, y, gate):
    box(cell, kit.GATPOLY, x - 0.18, y + GATE_Y - 0.18, x + 0.18, y + GATE_Y + 0.18)
    box(cell, kit.CONT, x - 0.08, y + GATE_Y - 0.08, x + 0.08, y + GATE_Y + 0.08)
    box(cell, kit.METAL1, x - 0.2, y + GATE_Y - 0.2, x + 0.2, y + GATE_Y + 0.2)
    via1(cell, x, y + GATE_Y)

    # Up on Metal2, then under the lower gate lines on Metal1.
    line = sum(GEOMETRY[f"g{gate}"]) / 2
    box(cell, kit.METAL2, x - 0.15, y + GATE_Y - 0.2, x + 0.15, JOG_Y + 0.2)
    via1(cell, x, JOG_Y)
    box(cell, kit.METAL1, x - 0.15, JOG_Y - 0.2, x + 0.15, line + 0.2)
    via1(cell, x, line)


def triode_row(cell, part, x, y, fingers, count):
    """Draw a chain of devices and return the Metal1 bus of every node as [x0, x1, parity]."""
    buses = [[math.inf, -math.inf, node % 2] for node in range(count + 1)]
    for device in range(count):
        place(cell, part, x, y)
        for head in range(fingers + 1):
            hx = x + head * HEAD_STEP
            node = device + (head + device) % 2
            level = LOWER if node % 2 == 0 else UPPER
            box(cell, kit.METAL1, hx + 0.07, y + min(level[0], 0.02), hx + 0.23, y + max(level[1], 0.28))
            buses[node][0] = min(buses[node][0], hx + 0.07)
            buses[node][1] = max(buses[node][1], hx + 0.23)
        x += device_length(fingers) + DEVICE_GAP
    return buses


def triodes(cell, stage, kit_parts, width):
    spec = STAGES[stage]
    trunk_b = width - 1.6
    drawn = [0] * 4
    reach = {"a": STUB_Y, "b": STUB_Y}  # top of each trunk
    carried = None
    for row, (gate, count) in enumerate(spec["rows"]):
        y = ROW_Y + row * ROW_PITCH
        fingers = spec["fingers"][gate]
        buses = triode_row(cell, kit_parts[f"triode{fingers}"], DEVICE_X, y, fingers, count)
        end = DEVICE_X + row_length(stage, gate, count) - 0.37  # last finger's right edge
        box(cell, kit.GATPOLY, GATE_X + row * GATE_PITCH, y + STRAP[0], end, y + STRAP[1])
        gate_contact(cell, GATE_X + row * GATE_PITCH, y, gate)

        # The first node is a, or the last node of the row below.
        if drawn[gate] == 0:
            buses[0][0] = TRUNK_A - 0.2
            reach["a"] = y + sum(LOWER) / 2
            via1(cell, TRUNK_A, reach["a"])
        else:
            below, x0, x1 = carried
            x = min(x1, buses[0][1]) - 0.2
            assert x - 0.2 >= max(x0, buses[0][0]), "a stack goes on only above an overlapping bus"
            via1(cell, x, below)
            via1(cell, x, y + sum(LOWER) / 2)
            box(cell, kit.METAL2, x - 0.15, below - 0.15, x + 0.15, y + sum(LOWER) / 2 + 0.15)
        drawn[gate] += count

        # The last node is b, or goes on to the next row.
        level = LOWER if count % 2 == 0 else UPPER
        if drawn[gate] == spec["series"]:
            buses[count][1] = trunk_b + 0.2
            reach["b"] = y + sum(level) / 2
            via1(cell, trunk_b, reach["b"])
        else:
            carried = (y + sum(level) / 2, buses[count][0], buses[count][1])

        for x0, x1, parity in buses:
            level = LOWER if parity == 0 else UPPER
            box(cell, kit.METAL1, x0, y + level[0], x1, y + level[1])

    box(cell, kit.METAL2, TRUNK_A - 0.25, STUB_Y - 0.25, TRUNK_A + 0.25, reach["a"] + 0.25)
    box(cell, kit.METAL2, trunk_b - 0.25, STUB_Y - 0.25, trunk_b + 0.25, reach["b"] + 0.25)


# CELL
def rtune_cell(stage):
    assert len(STAGES[stage]["rows"]) <= ROWS
    width = GEOMETRY["width"][stage]
    kit_parts = parts(stage)
    cell = gdstk.Cell(f"sasir_rtune{stage}")
    rails(cell, width)
    string(cell, stage, kit_parts["segment"], width)
    ties(cell, kit_parts["tie"], width)
    triodes(cell, stage, kit_parts, width)
    return cell


def label_ports(cell, width):
    def text(name, x, y):
        cell.add(gdstk.Label(name, (x, y), layer=kit.METAL2_TEXT[0], texttype=kit.METAL2_TEXT[1]))

    text("vss", width / 2, sum(GEOMETRY["vss"]) / 2)
    text("a", 0.25, STUB_Y)
    text("b", width - 0.25, STUB_Y)
    for gate in range(4):
        text(f"g{gate}", width / 2, sum(GEOMETRY[f"g{gate}"]) / 2)


def main():
    library = gdstk.Library("sasir_rtune", unit=1e-6, precision=1e-9)
    for stage in STAGES:
        cell = rtune_cell(stage)
        label_ports(cell, GEOMETRY["width"][stage])
        library.add(cell)
        print(f"sasir_rtune{stage}: {GEOMETRY['width'][stage]:.1f} by {HEIGHT:.1f} um")
    os.makedirs("build/layout", exist_ok=True)
    library.write_gds("build/layout/rtune_test.gds")


if __name__ == "__main__":
    main()
