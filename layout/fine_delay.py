# Fine delay buffer layout

import os
import sys
from pathlib import Path

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(TECH / "python"), str(TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# Device sizes, kept equal to xschem/fine_delay.sch (um)
PAIR_W, PAIR_L, PAIR_FINGERS = 16.0, 0.13, 8
TAIL_W, TAIL_L, TAIL_FINGERS = 180.0, 0.39, 36
LOAD_W, LOAD_L = 2.0, 2.3
LOAD_PARTS = 2
UNIT_SIDE = 1.4
SWITCH_W, SWITCH_L = 0.5, 0.13

# Bit of each bank cell, top row first, as seen in the out_p bank (the out_n bank is its mirror).
# Every bit but 0 is point-symmetric about the centre; D is the dummy that pairs with bit 0.
ORDER = """
2 5 4 5 3 5 4 5
5 2 5 4 5 3 5 4
4 5 1 5 4 5 3 5
5 4 5 0 5 4 5 3
3 5 4 5 D 5 4 5
5 3 5 4 5 1 5 4
4 5 3 5 4 5 2 5
5 4 5 3 5 4 5 2
"""

# Bank grid and routing (um, from a unit's MIM corner)
PITCH = 3.4
TRACKS = [-0.78, -0.36, 0.06, 1.09, 1.51, 1.93]  # M3 bit lines of a column, bit 0 first
PLATE_VIA = (0.575, -0.3)  # M1 to Metal5 stack in the plate's margin
SWITCH_AT = (-0.085, 0.1)  # switch origin, so that its drain strip sits over PLATE_VIA
GATE_AT = (0.32, 1.0)  # switch gate contact
VSS_ROW = (-1.0, -0.74)  # M1 ground line of each row, over its substrate tap
BUS_PITCH = 1.0
SHIELD = 0.21

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

layout = db.Layout()
layout.dbu = 0.001
variants = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(text, snap(x), snap(y)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, device, x, y, mirror=False):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))))


def shapes_of(device, layer):
    found, it = [], device.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return found


def stack(cell, x, y, bottom, top, half=0.2):
    """Single vias from metal bottom up to metal top, with pads that meet the minimum areas."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        square(cell, METALS[level], x, y, half)
    for level in range(low, high):
        square(cell, f"Via{level + 1}", x, y, 0.095)


def um(value):
    return f"{value:g}u"


# Bank of unit cells

def bank_cell():
    """One 8 x 8 bank with its ring of dummies, top plates left for the top cell to join."""
    cell = layout.create_cell("fine_bank")
    rows = ORDER.split("\n")[1:-1]
    bits = {(7 - r, c): word for r, line in enumerate(rows) for c, word in enumerate(line.split())}
    cap = pcell("cmim", w=um(UNIT_SIDE), l=um(UNIT_SIDE))
    switch = pcell("nmos", w=um(SWITCH_W), l=um(SWITCH_L), ng="1")
    strips = sorted(shapes_of(switch, "Metal1"), key=lambda box: box.left)
    poly = shapes_of(switch, "GatPoly")[0]
    tap = pcell("ptap1", w=um(10 * PITCH + 1.6), l="0.3u")
    plate = shapes_of(cap, "Metal5")[0]

    for r in range(-1, 9):
        y = r * PITCH

        # Ground line and substrate tap of the row
        place(cell, tap, -PITCH - 0.8, y + VSS_ROW[0] - 0.02)
        rect(cell, "Metal1", -PITCH + plate.left, y + VSS_ROW[0], 8 * PITCH + plate.right, y + VSS_ROW[1])

        for c in range(-1, 9):
            x = c * PITCH
            place(cell, cap, x, y)
            bit = bits.get((r, c))

            # Plate stack; a dummy's plate goes to ground
            stack(cell, x + PLATE_VIA[0], y + PLATE_VIA[1], "Metal1", "Metal5")
            if bit in (None, "D"):
                rect(cell, "Metal1", x + PLATE_VIA[0] - 0.08, y + VSS_ROW[1], x + PLATE_VIA[0] + 0.08, y + PLATE_VIA[1])
                continue

            # Switch: source to ground, drain to the plate stack, gate to its bit line
            sx, sy = x + SWITCH_AT[0], y + SWITCH_AT[1]
            place(cell, switch, sx, sy)
            source, drain = strips[0], strips[-1]
            rect(cell, "Metal1", sx + source.left, y + VSS_ROW[1], sx + source.right, sy + source.top)
            rect(cell, "Metal1", sx + drain.left, y + PLATE_VIA[1], sx + drain.right, sy + drain.bottom)
            gx, gy = x + GATE_AT[0], y + GATE_AT[1]
            rect(cell, "GatPoly", sx + poly.left, sy + poly.top - 0.01, sx + poly.right, gy)
            square(cell, "GatPoly", gx, gy, 0.15)
            square(cell, "Cont", gx, gy, 0.08)
            square(cell, "Metal1", gx, gy, 0.15)
            square(cell, "Via1", gx, gy, 0.095)
            track = x + TRACKS[int(bit)]
            rect(cell, "Metal2", min(gx, track) - 0.15, gy - 0.16, max(gx, track) + 0.15, gy + 0.16)
            square(cell, "Via2", track, gy, 0.095)

    # Bit lines down each column to the buses below the ring
    for c in range(8):
        for bit, offset in enumerate(TRACKS):
            x = c * PITCH + offset
            bus = bus_y(bit)
            rect(cell, "Metal3", x - 0.1, bus - 0.15, x + 0.1, 7 * PITCH + 2.1)
            square(cell, "Via2", x, bus, 0.095)

    # Ring: bottom plates joined on Metal5, top plates on a TopMetal1 frame, the two joined between units
    outer = db.DBox(-PITCH + plate.left, -PITCH + plate.bottom, 8 * PITCH + plate.right, 8 * PITCH + plate.top)
    inner = db.DBox(-PITCH + plate.right, -PITCH + plate.top, 8 * PITCH + plate.left, 8 * PITCH + plate.bottom)
    frame(cell, "Metal5", outer, inner)
    top_plate, sheet = shapes_of(cap, "TopMetal1")[0], sheet_box(cap)
    outer = db.DBox(-PITCH + top_plate.left, -PITCH + top_plate.bottom, 8 * PITCH + top_plate.right, 8 * PITCH + top_plate.top)
    frame(cell, "TopMetal1", outer.enlarged(db.DVector(0.25, 0.25)), sheet.enlarged(db.DVector(1.7, 1.7)))
    middle = UNIT_SIDE / 2
    for step in range(-1, 8):
        along = step * PITCH + middle + PITCH / 2
        for x, y in [(-PITCH + middle, along), (8 * PITCH + middle, along), (along, -PITCH + middle), (along, 8 * PITCH + middle)]:
            square(cell, "TopVia1", x, y, 0.21)

    # Grounded Metal5 between the plates: an open unit's plate then sees the same load whatever its neighbours do
    for step in range(1, 8):
        along = (step - 0.5) * PITCH + UNIT_SIDE / 2
        rect(cell, "Metal5", along - SHIELD / 2, inner.bottom, along + SHIELD / 2, inner.top)
        rect(cell, "Metal5", inner.left, along - SHIELD / 2, inner.right, along + SHIELD / 2)

    # Top plates of the used units and the inner dummy
    cell.shapes(layout.layer(*LAYERS["TopMetal1"])).insert(sheet)
    return cell


def bus_y(bit):
    return -PITCH + VSS_ROW[0] - 0.6 - bit * BUS_PITCH


def sheet_box(cap):
    """The TopMetal1 over the 8 x 8 units, which joins their top plates."""
    top_plate = shapes_of(cap, "TopMetal1")[0]
    return db.DBox(top_plate.left, top_plate.bottom, 7 * PITCH + top_plate.right, 7 * PITCH + top_plate.top)


def frame(cell, layer, outer, inner):
    region = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*LAYERS[layer])).insert(region)


# Buffer

def mos(cell, x, y, width, length, fingers, gate_side):
    """An NMOS with its gates joined on a poly bar above or below, up to a Metal2 gate line.

    Returns the diffusion strips left to right, the gate line and the finger width, in the cell's coordinates."""
    device = pcell("nmos", w=um(width), l=um(length), ng=str(fingers))
    place(cell, device, x, y)
    finger = width / fingers
    strips = [box.moved(db.DVector(x, y)) for box in sorted(shapes_of(device, "Metal1"), key=lambda box: box.left)
              if abs(box.height() - finger) < 1e-6]
    gates = [box.moved(db.DVector(x, y)) for box in sorted(shapes_of(device, "GatPoly"), key=lambda box: box.left)]
    if gate_side == "top":
        middle = y + finger + 0.33
    else:
        middle = y - 0.33
    rect(cell, "GatPoly", gates[0].left - 0.1, middle - 0.16, gates[-1].right + 0.1, middle + 0.15)
    for gate in gates:
        rect(cell, "GatPoly", gate.left, middle, gate.right, gate.top if gate_side == "top" else gate.bottom)
        square(cell, "Cont", gate.center().x, middle, 0.08)
        square(cell, "Via1", gate.center().x, middle, 0.095)
    centres = [gate.center().x for gate in gates]
    rect(cell, "Metal1", centres[0] - 0.16, middle - 0.13, centres[-1] + 0.16, middle + 0.13)
    line = db.DBox(snap(centres[0] - 0.2), snap(middle - 0.15), snap(centres[-1] + 0.2), snap(middle + 0.15))
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(line)
    return strips, line, finger


def buses(y, finger):
    """Lower and upper Metal2 bus bands over a device's diffusion, as (bottom, top)."""
    height = min(0.6, (finger - 0.45) / 2)
    assert height >= 0.3, "finger too short for two buses"
    return (y + 0.1, y + 0.1 + height), (y + finger - 0.1 - height, y + finger - 0.1)


def strip_via(cell, strip, band):
    middle = (band[0] + band[1]) / 2
    rect(cell, "Metal1", strip.center().x - 0.105, middle - 0.145, strip.center().x + 0.105, middle + 0.145)
    square(cell, "Via1", strip.center().x, middle, 0.095)


def strap(cell, x, y1, y2):
    """Metal3 from one Metal2 line up or down to another."""
    rect(cell, "Metal3", x - 0.1, min(y1, y2) - 0.15, x + 0.1, max(y1, y2) + 0.15)
    square(cell, "Via2", x, y1, 0.095)
    square(cell, "Via2", x, y2, 0.095)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build/gds/fine_delay.gds"
    top = layout.create_cell("fine_delay")
    print("drawing the bank")
    bank = bank_cell()
    cap = pcell("cmim", w=um(UNIT_SIDE), l=um(UNIT_SIDE))
    plate, sheet = shapes_of(cap, "Metal5")[0], sheet_box(cap)
    ground = VSS_ROW[0]

    # Tail at the bottom, its sources down to the ground line
    print("drawing the buffer")
    tail_device = pcell("nmos", w=um(TAIL_W), l=um(TAIL_L), ng=str(TAIL_FINGERS))
    tail_x = -tail_device.dbbox().center().x
    tail_y = ground + 0.75
    strips, vbn, finger = mos(top, tail_x, tail_y, TAIL_W, TAIL_L, TAIL_FINGERS, "top")
    _, tail_bus = buses(tail_y, finger)
    for index, strip in enumerate(strips):
        if index % 2:
            strip_via(top, strip, tail_bus)
        else:
            rect(top, "Metal1", strip.left, ground + 0.1, strip.right, strip.bottom + 0.01)
    rect(top, "Metal2", strips[1].center().x - 0.16, tail_bus[0], strips[1::2][-1].center().x + 0.16, tail_bus[1])
    tail_top = (tail_bus[0] + tail_bus[1]) / 2

    # Pair above it: M2 (out_p) on the left, M1 (out_n) on the right
    pair_device = pcell("nmos", w=um(PAIR_W), l=um(PAIR_L), ng=str(PAIR_FINGERS))
    pair_box = pair_device.dbbox()
    pair_y = vbn.top + 1.28
    gap = 1.0
    pair = {}
    for side, x in (("p", -gap / 2 - pair_box.right), ("n", gap / 2 - pair_box.left)):
        pair[side] = mos(top, x, pair_y, PAIR_W, PAIR_L, PAIR_FINGERS, "bottom")
    lower, upper = buses(pair_y, pair["p"][2])
    sources = [strip for side in "pn" for index, strip in enumerate(pair[side][0]) if index % 2 == 0]
    rect(top, "Metal2", sources[0].center().x - 0.16, lower[0], sources[-1].center().x + 0.16, lower[1])
    for strip in sources:
        strip_via(top, strip, lower)
        strap(top, strip.center().x, tail_top, (lower[0] + lower[1]) / 2)

    # Loads above the pair, interleaved p n n p
    out_y = {"p": upper[1] + 0.9}
    out_y["n"] = out_y["p"] + 0.8
    load = pcell("rppd", w=um(LOAD_W / LOAD_PARTS), l=um(LOAD_L), b="0")
    load_box = load.dbbox()
    heads = sorted(shapes_of(load, "Metal1"), key=lambda box: box.bottom)
    order = "pnnp" * (LOAD_PARTS // 2)
    pitch = load_box.width() + 1.0
    load_y = out_y["n"] + 0.9 - heads[0].bottom
    reach = {"p": [], "n": []}
    for index, side in enumerate(order):
        x = (index - (len(order) - 1) / 2) * pitch - load_box.center().x
        place(top, load, x, load_y)
        bottom, head = heads[0].moved(db.DVector(x, load_y)), heads[-1].moved(db.DVector(x, load_y))
        middle = bottom.center().x
        rect(top, "Metal1", middle - 0.25, out_y[side] - 0.2, middle + 0.25, bottom.top)
        square(top, "Via1", middle, out_y[side], 0.095)
        reach[side].append(middle)
        count = max(1, int((head.width() - 0.1) / 0.41))
        for step in range(count):
            square(top, "Via1", head.center().x + (step - (count - 1) / 2) * 0.41, head.center().y, 0.095)
    vdd_y = heads[-1].center().y + load_y
    vdd = db.DBox(-len(order) * pitch / 2, vdd_y - 0.2, len(order) * pitch / 2, vdd_y + 0.2)
    top.shapes(layout.layer(*LAYERS["Metal2"])).insert(vdd)

    # Drains up to the output lines
    for side in "pn":
        drains = pair[side][0][1::2]
        for strip in drains:
            strip_via(top, strip, upper)
            strap(top, strip.center().x, (upper[0] + upper[1]) / 2, out_y[side])
            reach[side].append(strip.center().x)
        rect(top, "Metal2", drains[0].center().x - 0.16, upper[0], drains[-1].center().x + 0.16, upper[1])

    # Output towers to TopMetal2 beside the buffer
    half = max(abs(tail_x), tail_x + tail_device.dbbox().right, gap / 2 + pair_box.width(), len(order) * pitch / 2) + 1.5
    tower = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal2", vn_columns=2, vn_rows=2)
    towers = {"p": -half - 1.0, "n": half + 1.0}
    for side in "pn":
        span = reach[side] + [towers[side]]
        rect(top, "Metal2", min(span) - 0.2, out_y[side] - 0.2, max(span) + 0.2, out_y[side] + 0.2)
        place(top, tower, towers[side], out_y[side])

    # Banks on either side, mirrored; TopMetal2 from each tower over the ring to the bank's plates
    bank_x = towers["n"] + 1.0 + 3.0 + 8 * PITCH + plate.right
    place(top, bank, -bank_x, 0)
    place(top, bank, bank_x, 0, mirror=True)
    landing = pcell("via_stack", b_layer="TopMetal1", t_layer="TopMetal2")
    for side, sign in (("p", -1), ("n", 1)):
        assert sheet.bottom + 1.0 < out_y[side] < sheet.top - 1.0, "output line misses the bank's plates"
        x = sign * (bank_x - sheet.right + 0.95)
        place(top, landing, x, out_y[side])
        rect(top, "TopMetal2", towers[side], out_y[side] - 1.0, x, out_y[side] + 1.0)

    # Ground line joining the banks' row 0 through the buffer, over a substrate tap
    end = bank_x + plate.left - PITCH
    rect(top, "Metal1", -end, ground, end, VSS_ROW[1])
    tap = pcell("ptap1", w=um(2 * half), l="0.3u")
    place(top, tap, -half, ground - 0.02)

    # Bit buses under both banks
    reach_x = bank_x - TRACKS[0] + 0.3
    for bit in range(6):
        y = bus_y(bit)
        rect(top, "Metal2", -reach_x, y - 0.15, reach_x, y + 0.15)
        label(top, "Metal2", f"fine[{bit}]", -reach_x + 0.2, y)

    # Port labels
    label(top, "Metal2", "out_p", towers["p"] + 1.2, out_y["p"])
    label(top, "Metal2", "out_n", towers["n"] - 1.2, out_y["n"])
    label(top, "Metal2", "in_n", pair["p"][1].center().x, pair["p"][1].center().y)
    label(top, "Metal2", "in_p", pair["n"][1].center().x, pair["n"][1].center().y)
    label(top, "Metal2", "vbn", vbn.center().x, vbn.center().y)
    label(top, "Metal2", "vdd", vdd.center().x, vdd.center().y)
    label(top, "Metal1", "vss", 0, (ground + VSS_ROW[1]) / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
