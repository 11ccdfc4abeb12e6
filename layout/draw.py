"""Layouts of the drawn core, one function a cell, written to build/gds/CELL.gds."""

import os
import sys
from pathlib import Path

# tail_dac unit and legs; design/tail_dac.sp states the same
UNIT_WIDTH = 3.45  # um, 65 uA at vbn
UNIT_LENGTH = 0.5
SWITCH_RATIO = 0.75
DUMMY_RATIO = 0.4
LEG_UNITS = {"base": 17, "band": 10, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}  # units a half-leg

KLAYOUT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)  # the kit's PCells import pya
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

CUT = 0.19  # via side
PAD = 0.32  # Metal1 around a contact or via, above the 0.09 um2 minimum area
UPPER_PAD = 0.40  # Metal2 or Metal3 around a lone via, above 0.144 um2


class Sketch:
    """Shapes and kit devices in one cell, through a placement (um)."""

    def __init__(self, layout, cell, placement=db.DCplxTrans()):
        self.layout, self.cell, self.placement = layout, cell, placement

    def moved(self, placement):
        return Sketch(self.layout, self.cell, self.placement * placement)

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(grid, (x0, y0, x1, y1))
        shape = self.placement * db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def device(self, name, x, y, **parameters):
        variant = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        self.cell.insert(db.DCellInstArray(variant.cell_index(), self.placement * db.DCplxTrans(grid(x), grid(y))))

    def contact(self, x, y):
        """Poly contact: poly pad, cut and Metal1 pad."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def via1(self, x, y):
        self.box(METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.box(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def via2(self, x, y, pad=UPPER_PAD):
        """pad: the wire's width where the via joins wires, else a lone via's pad."""
        self.box(METAL2, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.box(VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.box(METAL3, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def cuts(self, layer, x0, y0, x1, y1, margin=0.1, pitch=0.45):
        """An array of vias filling the overlap of two wide wires."""
        columns, rows = max(1, int((x1 - x0 - 2 * margin - CUT) / pitch) + 1), max(1, int((y1 - y0 - 2 * margin - CUT) / pitch) + 1)
        left, bottom = (x0 + x1 - (columns - 1) * pitch) / 2, (y0 + y1 - (rows - 1) * pitch) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def label(self, layer, text, x, y):
        point = self.placement * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, point.x, point.y))


def grid(value):
    """The kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def snap(value):
    return round(value / 0.01) * 0.01


# tail_dac: rows of units at a 1.5 um pitch, y = 0 at the switch gate contacts
PITCH = 1.5
LINE_PITCH = 0.55  # Metal2 switch-gate lines between the rows
LINE_WIDTH = 0.3
EMITTER_WIDTH = 1.0
EMITTER_SPACE = 0.8  # from the lines beside, for less load on the emitters
UNIT_GATE, UNIT_DRAIN = 0.59, 1.03  # across a unit, l = 0.5u
SOURCE_SPACE = 0.3  # source lines above the switches' vss strap, a wide wire
SOURCE_PITCH = 0.51  # source lines at least space
SOURCE_STRAP_NEAR, SOURCE_STRAP_PITCH = 0.45, 0.6  # Metal3 straps from the centre


def tile_rows():
    """Heights in a tile and the device widths: unit, pair switch, single switch."""
    unit = UNIT_WIDTH
    pair, single = snap(2 * SWITCH_RATIO * unit), snap(SWITCH_RATIO * unit)
    rows = {"switch": 0.40}
    rows["switch_top"] = rows["switch"] + pair
    rows["source"] = rows["switch_top"] + 0.40
    rows["unit"] = rows["switch_top"] + 0.80
    rows["unit_top"] = rows["unit"] + unit
    # a source line for each half-leg of more than one tile; where they outgrow the unit,
    # the unit's gate and vbn move up and the source columns reach up to them
    source_lines = 2 * sum(1 for count in LEG_UNITS.values() if count > 2)
    rows["source_lowest"] = rows["switch_top"] + SOURCE_SPACE + LINE_WIDTH / 2
    highest = rows["source_lowest"] + SOURCE_PITCH * (source_lines - 1)
    rows["unit_gate"] = max(rows["unit_top"] + 0.40, grid(highest + LINE_WIDTH + 0.21 + 0.0025))
    return rows, unit, pair, single


def unit_top(sketch, x, emitter_line, flipped=False):
    """A unit's device, its gate contact on vbn and its drain strap. A flipped unit has its
    drain on the left."""
    rows, unit, _, _ = tile_rows()
    placement = db.DCplxTrans(1, 180, True, x + 1.18, 0) if flipped else db.DCplxTrans(x, 0)
    unit_sketch = sketch.moved(placement)
    unit_sketch.device("nmos", 0, rows["unit"], w=f"{unit}u", l=f"{UNIT_LENGTH}u", ng=1)
    unit_sketch.box(POLY, 0.34, rows["unit_top"], 0.84, rows["unit_gate"])
    unit_sketch.contact(UNIT_GATE, rows["unit_gate"])
    if emitter_line is not None:
        unit_sketch.via1(UNIT_GATE, rows["unit_gate"])
        unit_sketch.box(METAL1, 0.95, rows["unit_top"], 1.11, emitter_line)
        unit_sketch.via1(UNIT_DRAIN, emitter_line)


def switch(sketch, x, width, gate, gate_line, strap):
    """Source switch at x: left column to the units' sources, right column to vss under the
    Metal2 strap, gate contact at y = 0 and a strap down to its switch-gate line."""
    rows = tile_rows()[0]
    sketch.device("nmos", x, rows["switch"], w=f"{width}u", l="0.13u", ng=1)
    sketch.box(METAL1, x + 0.535, rows["switch"], x + 0.785, rows["switch"] + width)
    sketch.cuts(VIA1, x + 0.535, rows["switch"], x + 0.785, rows["switch"] + width, margin=0.03)
    sketch.box(POLY, x + 0.34, 0, x + 0.47, rows["switch"])
    sketch.contact(x + gate, 0)
    if gate_line is not None:
        sketch.box(METAL1, min(strap, x + gate) - 0.08, -PAD / 2, max(strap, x + gate) + 0.08, PAD / 2)
        sketch.box(METAL1, strap - 0.08, gate_line, strap + 0.08, 0)
        sketch.via1(strap, gate_line)


def source_via(sketch, source_line):
    """The tile's sources onto its half-leg's source line, through the left unit's source."""
    if source_line is not None:
        unit_top = tile_rows()[0]["unit_top"]
        if source_line + PAD / 2 > unit_top:  # a line above the unit
            sketch.box(METAL1, 0.07, unit_top - 0.5, 0.23, source_line)
        sketch.via1(0.15, source_line)


def pair_tile(sketch, gate_line, emitter_line, strap, source_line=None):
    """Two units of one half-leg, their sources joined over one switch of twice the width."""
    rows, _, pair, _ = tile_rows()
    # the second unit is flipped, so drains face drains and each emitter sees less of the sources;
    # every pair has one unit each way
    unit_top(sketch, 0, emitter_line)
    unit_top(sketch, PITCH, emitter_line, flipped=True)
    for x in (0.07, PITCH + 0.95):
        sketch.box(METAL1, x, rows["source"], x + 0.16, rows["unit"])
    switch(sketch, 0.75, pair, 0.405, gate_line, strap)
    sketch.box(METAL1, 0.07, rows["source"] - 0.15, PITCH + 1.11, rows["source"] + 0.15)  # source strap
    sketch.box(METAL1, 0.82, rows["switch_top"], 0.98, rows["source"])
    source_via(sketch, source_line)


def single_tile(sketch, gate_line=None, emitter_line=None, strap=0.405, source_line=None):
    """One unit over its own switch. With no lines given it is an edge dummy on vss."""
    rows, _, _, single = tile_rows()
    unit_top(sketch, 0, emitter_line)
    switch(sketch, 0, single, 0.405, gate_line, strap)
    sketch.box(METAL1, 0.07, rows["switch"] + single, 0.23, rows["unit"])
    source_via(sketch, source_line)
    if gate_line is None:
        top = rows["unit_gate"] + PAD / 2
        sketch.box(METAL1, 0.07, rows["unit_top"], 0.23, top)
        sketch.box(METAL1, 0.95, rows["unit_top"], 1.11, top)
        sketch.box(METAL1, 0.07, rows["unit_gate"] - PAD / 2, 1.11, top)
        sketch.box(METAL1, 0.07, rows["switch"] + 0.5, 0.785, rows["switch"] + 0.9)
        sketch.box(METAL1, 0.07, -PAD / 2, 0.785, rows["switch"] + 0.1)


def arrangement():
    """{(row, place): (bit, side, kind)} over the pair places 0 .. 2q-1 and the two single places
    between them. Pairs go in quads: the pair places i and 2q-1-i of both rows hold two pairs a
    side of one bit, on a checkerboard, so each bit's two half-legs share one centroid. The two
    legs with an odd number of pairs share the centre quad, one a row, and the two legs with an
    odd unit take the single places, one a row."""
    pairs = {bit: count // 2 for bit, count in LEG_UNITS.items()}
    odd_pairs = [bit for bit, count in pairs.items() if count % 2]
    singles = [bit for bit, count in LEG_UNITS.items() if count % 2]
    assert len(odd_pairs) == 2 and len(singles) == 2, "the centre takes two odd pairs and two odd units"
    whole = {bit: count // 2 for bit, count in pairs.items() if count // 2}
    total = sum(whole.values())
    order, given = [], dict.fromkeys(whole, 0)
    for place in range(total):
        bit = max(whole, key=lambda bit: (whole[bit] * (place + 1) / total - given[bit], whole[bit]))
        given[bit] += 1
        order.append(bit)

    quads = total + 1
    slots = {}
    for distance, bit in enumerate([None] + order):
        left, right = quads - 1 - distance, quads + distance
        for row in (0, 1):
            for place in (left, right):
                side = "p" if (place + row) % 2 == 0 else "n"
                slots[row, place] = (bit if bit is not None else odd_pairs[row], side, "pair")
    for row in (0, 1):
        for index, side in enumerate(("p", "n") if row == 0 else ("n", "p")):
            slots[row, ("single", index)] = (singles[row], side, "single")
    return quads, slots


def tail_dac(layout):
    cell = layout.create_cell("tail_dac")
    top = Sketch(layout, cell)
    rows, unit, pair, single = tile_rows()
    quads, slots = arrangement()

    # switch-gate lines between the rows; row 1 is row 0 mirrored about y = middle / 2
    gates = ["enable", "band", 4, 3, 2, 1, 0]
    gate_y = {bit: -LINE_PITCH * (index + 1) for index, bit in enumerate(gates)}
    middle = -LINE_PITCH * (len(gates) + 1)
    placements = {0: lambda x: db.DCplxTrans(1, 0, False, x, 0), 1: lambda x: db.DCplxTrans(1, 0, True, x, middle)}
    straps = {"pair": (0.45, 1.90), "single": (0.405, 1.10)}  # row 0, row 1: apart between the rows

    def global_y(row, y):
        return y if row == 0 else middle - y

    # lines above row 0 and below row 1: vbn, then the inner and outer emitter lines with vss
    # between them, against coupling across the tank (36 fF with 0.3 um spaces and no vss)
    inner = rows["unit_gate"] + 0.15 + EMITTER_SPACE + EMITTER_WIDTH / 2
    shield = inner + EMITTER_WIDTH / 2 + EMITTER_SPACE + LINE_WIDTH / 2
    outer = shield + LINE_WIDTH / 2 + EMITTER_SPACE + EMITTER_WIDTH / 2
    lines = {0: {"p": outer, "n": inner}, 1: {"p": inner, "n": outer}}

    # places left to right: edge dummy, pairs, two singles, pairs, edge dummy
    columns = [("edge",)] + [("pair", place) for place in range(quads)] + [("single", 0), ("single", 1)]
    columns += [("pair", place) for place in range(quads, 2 * quads)] + [("edge",)]
    tiles, x = [], 0.0
    for column in columns:
        for row in (0, 1):
            tiles.append((row, x, None if column[0] == "edge" else slots[row, column[1] if column[0] == "pair" else column]))
        x += 2 * PITCH if column[0] == "pair" else PITCH
    array_right, centre = x - PITCH + 1.18, x / 2

    # source lines: every half-leg of more than one tile joins its tiles' sources, so that its
    # units and its switches each merge into one device; a line a half-leg in each row, over the
    # units, and a Metal3 strap across the rows beside the centre, emp's left and emn's right
    joined = [(bit, side) for bit in LEG_UNITS for side in "pn"
              if sum(1 for _, _, slot in tiles if slot and slot[:2] == (bit, side)) > 1]
    # the base leg's lines lie next to vbn, as they switch only with enable
    source_lines = {half: rows["source_lowest"] + SOURCE_PITCH * index for index, half in enumerate(reversed(joined))}
    assert source_lines[joined[0]] + LINE_WIDTH / 2 + 0.21 <= rows["unit_gate"] - LINE_WIDTH / 2, "source lines under vbn"
    source_straps = {}
    for index, bit in enumerate(dict.fromkeys(bit for bit, _ in joined)):
        offset = SOURCE_STRAP_NEAR + SOURCE_STRAP_PITCH * index
        source_straps[bit, "p"], source_straps[bit, "n"] = centre - offset, centre + offset

    count = {}
    for row, x, slot in tiles:
        tile = top.moved(placements[row](x))
        if slot is None:
            single_tile(tile)
            continue
        bit, side, kind = slot
        gate = gate_y["enable" if bit == "base" else bit]
        gate_local = gate if row == 0 else middle - gate
        strap = straps[kind][row]
        source_line = source_lines.get((bit, side))
        if kind == "pair":
            pair_tile(tile, gate_local, lines[row][side], strap, source_line)
        else:
            single_tile(tile, gate_local, lines[row][side], strap, source_line)
        count[bit, side] = count.get((bit, side), 0) + (2 if kind == "pair" else 1)
    assert all(count[bit, side] == LEG_UNITS[bit] for bit in LEG_UNITS for side in "pn"), count

    for half, y in source_lines.items():
        ends = []
        for row in (0, 1):
            xs = [x + 0.15 for tile_row, x, slot in tiles if tile_row == row and slot and slot[:2] == half]
            xs.append(source_straps[half])
            y_row = global_y(row, y)
            top.box(METAL2, min(xs) - LINE_WIDTH / 2, y_row - LINE_WIDTH / 2, max(xs) + LINE_WIDTH / 2, y_row + LINE_WIDTH / 2)
            top.via2(source_straps[half], y_row, pad=LINE_WIDTH)
            ends.append(y_row)
        strap_x = source_straps[half]
        top.box(METAL3, strap_x - LINE_WIDTH / 2, min(ends) - LINE_WIDTH / 2, strap_x + LINE_WIDTH / 2, max(ends) + LINE_WIDTH / 2)

    # substrate ring
    ring_left, ring_right = -0.5, array_right + 0.5
    ring_top = global_y(0, outer) + EMITTER_WIDTH / 2 + 0.6
    ring_bottom = global_y(1, outer) - EMITTER_WIDTH / 2 - 0.6
    top.device("ptap1", ring_left - 1.0, ring_top, w="%.2fu" % (ring_right - ring_left + 2.0), l="1u")
    top.device("ptap1", ring_left - 1.0, ring_bottom - 1.0, w="%.2fu" % (ring_right - ring_left + 2.0), l="1u")
    side_height = ring_top - ring_bottom - 0.8
    top.device("ptap1", ring_left - 1.0, ring_bottom + 0.4, w="1u", l="%.2fu" % side_height)
    top.device("ptap1", ring_right, ring_bottom + 0.4, w="1u", l="%.2fu" % side_height)
    for x in (ring_left - 0.92, ring_right + 0.08):
        top.box(METAL1, x, ring_bottom - 0.5, x + 0.84, ring_top + 0.5)
    top.label(METAL1, "vss", ring_left - 0.5, ring_top + 0.5)

    # vss straps over the switches and between the emitter lines, into the ring
    for row in (0, 1):
        y0, y1 = global_y(row, rows["switch"]), global_y(row, rows["switch_top"])
        top.box(METAL2, ring_left - 0.92, y0, ring_right + 0.92, y1)
        y = global_y(row, shield)
        top.box(METAL2, ring_left - 0.92, y - LINE_WIDTH / 2, ring_right + 0.92, y + LINE_WIDTH / 2)
        for x in (ring_left - 0.92, ring_right + 0.08):
            top.cuts(VIA1, x, min(y0, y1), x + 0.84, max(y0, y1))
            top.cuts(VIA1, x, y - LINE_WIDTH / 2, x + 0.84, y + LINE_WIDTH / 2, margin=0.05)

    # vbn: a strap at each end of the two lines, and a line out to the charge dummies
    vbn_lines = [global_y(0, rows["unit_gate"]), global_y(1, rows["unit_gate"])]
    vbn_left, vbn_right = ring_left - 1.6, ring_right + 1.6
    dummy_vbn = middle - 0.55
    for y in vbn_lines:
        top.box(METAL2, vbn_left - 0.25, y - LINE_WIDTH / 2, vbn_right + 0.25, y + LINE_WIDTH / 2)
        for x in (vbn_left, vbn_right):
            top.via2(x, y, pad=LINE_WIDTH)
    for x in (vbn_left, vbn_right):
        top.box(METAL3, x - 0.25, vbn_lines[-1] - 0.2, x + 0.25, vbn_lines[0] + 0.2)
    top.via2(vbn_right, dummy_vbn, pad=LINE_WIDTH)
    top.label(METAL3, "vbn", vbn_left, 0)

    # emitter lines and straps; emp's strap is the outer one on the left, emn's on the right,
    # so both nets have the same length
    near, far = 2.85, 5.05
    emitter_straps = {"p": (ring_left - far, ring_right + near), "n": (ring_left - near, ring_right + far)}
    for side, net in (("p", "emp"), ("n", "emn")):
        left, right = emitter_straps[side]
        ys = [global_y(0, lines[0][side]), global_y(1, lines[1][side])]
        for y in ys:
            top.box(METAL2, left - EMITTER_WIDTH / 2, y - EMITTER_WIDTH / 2, right + EMITTER_WIDTH / 2, y + EMITTER_WIDTH / 2)
        for x in (left, right):
            top.box(METAL3, x - EMITTER_WIDTH / 2, min(ys) - EMITTER_WIDTH / 2, x + EMITTER_WIDTH / 2, max(ys) + EMITTER_WIDTH / 2)
            for y in ys:
                top.cuts(VIA2, x - EMITTER_WIDTH / 2, y - EMITTER_WIDTH / 2, x + EMITTER_WIDTH / 2, y + EMITTER_WIDTH / 2)
        top.label(METAL3, net, left, max(ys))

    # logic to the right, its switch-gate outputs on Metal3 down through the lines to the
    # charge dummies below them
    logic_left = ring_right + far + EMITTER_WIDTH / 2 + 3.0
    top.box(METAL2, ring_right + 0.08, 1.1, logic_left, 1.9)  # logic vss, into the upper strap
    ends = logic(top.moved(db.DCplxTrans(logic_left, 1.0)))
    dummy_top = dummy_vbn - 0.45
    last = max(ends[bit] for bit in gates) + 2.5
    top.box(METAL2, vbn_right - 0.15, dummy_vbn - LINE_WIDTH / 2, logic_left + last, dummy_vbn + LINE_WIDTH / 2)
    for bit, y in gate_y.items():
        end = logic_left + ends[bit]
        top.box(METAL2, 0, y - LINE_WIDTH / 2, end + 0.2, y + LINE_WIDTH / 2)
        top.via2(end, y, pad=LINE_WIDTH)
        bottom = charge_dummy(top, end, dummy_top, dummy_vbn, LEG_UNITS["base" if bit == "enable" else bit])
        top.box(METAL3, end - 0.15, bottom, end + 0.15, 1.0 + ends["height"][bit])
    top.label(METAL3, "enable", logic_left + ends["enable"], gate_y["enable"])
    return cell


def charge_dummy(sketch, x, top, vbn, units):
    """The charge dummies of one bit's two half-legs as one device centred on x, its top at top:
    gates on the vbn line above, sources and drains joined below; returns the join's centre."""
    width = 2 * units * DUMMY_RATIO * UNIT_WIDTH
    fingers = max(1, round(width / 11))
    finger = round(width / fingers / 0.01) * 0.01
    left = snap(x - (0.3 + 0.88 * fingers) / 2)
    bottom = top - finger
    sketch.device("nmos", left, bottom, w=f"{finger * fingers:.2f}u", l=f"{UNIT_LENGTH}u", ng=fingers)
    for finger_index in range(fingers):
        centre = left + UNIT_GATE + 0.88 * finger_index
        sketch.box(POLY, centre - 0.25, top, centre + 0.25, vbn + 0.15)
        sketch.contact(centre, vbn)
        sketch.via1(centre, vbn)
    join = bottom - 0.5
    for column in range(fingers + 1):
        centre = left + 0.15 + 0.88 * column
        sketch.box(METAL1, centre - 0.08, join, centre + 0.08, bottom)
    sketch.box(METAL1, left + 0.07, join - PAD / 2, left + 0.23 + 0.88 * fingers, join + PAD / 2)
    sketch.via1(x, join)
    sketch.via2(x, join)
    return join


# tail_dac logic: NAND and inverter a bit, NOR, NAND and inverter for the band leg;
# NMOS row at y 0 to 1, PMOS row above
PMOS_ROW = 3.2
LOGIC_GAP = 2.1  # poly bars and the NAND output cross here
OUTPUT_VIA = 1.5
NAND_WIDTH = 1.32
INVERTER_FINGERS = {4: 4, 3: 2, 2: 1, 1: 1, 0: 1, "band": 2}
CELL_SPACE = 0.6
BAND_INPUT = 2.75  # top_band, from the NOR into the band NAND above the gap
NOR_JOG = 1.5  # band0's contact, off its gate to the right of the NOR
NOR_WIDTH = NOR_JOG + 0.2


def input_above(sketch, x, name):
    """A gate input contacted above the PMOS row, on Metal3 up to its label."""
    sketch.contact(x, PMOS_ROW + 2.5)
    sketch.via1(x, PMOS_ROW + 2.5)
    sketch.via2(x, PMOS_ROW + 2.5)
    sketch.box(METAL3, x - 0.15, PMOS_ROW + 2.5, x + 0.15, PMOS_ROW + 4.0)
    sketch.label(METAL3, name, x, PMOS_ROW + 3.8)


def nand(sketch, x, inverter, code=None):
    """NAND: PMOS in parallel, NMOS in series with enable next to vss, its output into the
    inverter at inverter. With a code, enable is the left gate and the code comes in above;
    without (the band NAND), the stack is mirrored: enable is the right gate and top_band
    comes in from the left at BAND_INPUT."""
    enable, other = (0.34, 0.85) if code is not None else (0.85, 0.34)
    vss, output = (0.15, 1.17) if code is not None else (1.17, 0.15)
    sketch.device("nmos", x, 0, w="2u", l="0.13u", ng=2)
    sketch.device("pmos", x, PMOS_ROW, w="2u", l="0.13u", ng=2)
    for poly in (0.34, 0.85):
        sketch.box(POLY, x + poly, 1.0, x + poly + 0.13, PMOS_ROW)
    sketch.via1(x + vss, 0.5)  # vss
    sketch.box(METAL1, x + vss - 0.125, 0, x + vss + 0.125, 1.0)
    for column in (0.15, 1.17):  # vdd
        sketch.box(METAL1, x + column - 0.125, PMOS_ROW, x + column + 0.125, PMOS_ROW + 1.0)
        sketch.via1(x + column, PMOS_ROW + 0.5)
    sketch.box(POLY, x + enable, -0.5, x + enable + 0.13, 0)
    sketch.contact(x + enable + 0.065, -0.5)
    sketch.via1(x + enable + 0.065, -0.5)
    if code is not None:
        sketch.box(POLY, x + other, PMOS_ROW + 1.0, x + other + 0.13, PMOS_ROW + 2.5)
        input_above(sketch, x + other + 0.065, code)
    else:
        sketch.box(POLY, x + 0.2, BAND_INPUT - 0.15, x + other + 0.13, BAND_INPUT + 0.15)
        sketch.contact(x + 0.2, BAND_INPUT)

    # output to the inverter's input
    sketch.box(METAL1, x + 0.58, LOGIC_GAP, x + 0.74, PMOS_ROW)
    sketch.box(METAL1, x + output - 0.08, 0.5, x + output + 0.08, LOGIC_GAP)
    sketch.box(METAL1, x + min(output - 0.08, 0.58), LOGIC_GAP - PAD / 2, inverter + 0.15, LOGIC_GAP + PAD / 2)


def nor(sketch, x):
    """top_band: PMOS in series, band1 next to vdd, NMOS in parallel of 0.5 um fingers; the
    output goes right at BAND_INPUT."""
    sketch.device("nmos", x, 0, w="1u", l="0.13u", ng=2)
    sketch.device("pmos", x, PMOS_ROW, w="4u", l="0.13u", ng=2)
    for poly in (0.34, 0.85):
        sketch.box(POLY, x + poly, 0.5, x + poly + 0.13, PMOS_ROW)
        sketch.box(POLY, x + poly, PMOS_ROW + 2.0, x + poly + 0.13, PMOS_ROW + 2.5)
    for column in (0.15, 1.17):  # vss
        sketch.via1(x + column, 0.25)
    sketch.box(METAL1, x + 0.025, PMOS_ROW, x + 0.275, PMOS_ROW + 2.0)  # vdd
    sketch.via1(x + 0.15, PMOS_ROW + 1.0)
    sketch.box(METAL1, x + 0.58, 0.25, x + 0.74, BAND_INPUT)  # output
    sketch.box(METAL1, x + 1.09, BAND_INPUT, x + 1.25, PMOS_ROW)
    sketch.box(METAL1, x + 0.58, BAND_INPUT - PAD / 2, x + NOR_WIDTH + CELL_SPACE + 0.36, BAND_INPUT + PAD / 2)
    input_above(sketch, x + 0.405, "band1")
    # band0's contact is jogged right, clear of band1's Metal3
    sketch.box(POLY, x + 0.85, PMOS_ROW + 2.37, x + NOR_JOG, PMOS_ROW + 2.5)
    input_above(sketch, x + NOR_JOG, "band0")


def inverter(sketch, x, fingers):
    """Inverter of fingers gates, input at LOGIC_GAP on the left; returns its output's x."""
    sketch.device("nmos", x, 0, w=f"{fingers}u", l="0.13u", ng=fingers)
    sketch.device("pmos", x, PMOS_ROW, w=f"{2 * fingers}u", l="0.13u", ng=fingers)
    last = 0.34 + 0.51 * (fingers - 1)
    for finger in range(fingers):
        poly = x + 0.34 + 0.51 * finger
        sketch.box(POLY, poly, 1.0, poly + 0.13, PMOS_ROW)
    sketch.box(POLY, x + 0.15, LOGIC_GAP - 0.15, x + last + 0.13, LOGIC_GAP + 0.15)
    sketch.contact(x + 0.15, LOGIC_GAP)
    for column in range(fingers + 1):
        centre = x + 0.15 + 0.51 * column
        if column % 2 == 0:
            sketch.box(METAL1, centre - 0.125, 0, centre + 0.125, 1.0)
            sketch.via1(centre, 0.5)
            sketch.box(METAL1, centre - 0.125, PMOS_ROW, centre + 0.125, PMOS_ROW + 2.0)
            sketch.via1(centre, PMOS_ROW + 1.0)
        else:
            sketch.box(METAL1, centre - 0.08, 1.0, centre + 0.08, PMOS_ROW)
    output = x + 0.66
    if fingers > 1:
        sketch.box(METAL1, output - 0.08, OUTPUT_VIA - PAD / 2, output + 0.51 * (fingers - 2) + 0.08, OUTPUT_VIA + PAD / 2)
    sketch.via1(output, OUTPUT_VIA)
    sketch.via2(output, OUTPUT_VIA)
    return output


def logic(sketch):
    """Draws the bit gates and the band leg's gate; returns where each switch-gate line and
    the enable line join them."""
    ends, heights = {}, {}
    x = 1.6
    sketch.box(METAL2, -0.5, -0.5 - LINE_WIDTH / 2, 0, -0.5 + LINE_WIDTH / 2)  # enable
    ends["enable"] = -0.35
    heights["enable"] = -0.5
    sketch.via2(-0.35, -0.5, pad=LINE_WIDTH)
    for bit in (4, 3, 2, 1, 0):
        fingers = INVERTER_FINGERS[bit]
        inverter_x = x + NAND_WIDTH + CELL_SPACE
        nand(sketch, x, inverter_x, f"code{bit}")
        ends[bit], heights[bit] = inverter(sketch, inverter_x, fingers), OUTPUT_VIA
        x = inverter_x + 0.3 + 0.51 * fingers + CELL_SPACE

    # band leg: NOR of band0 and band1, NAND with enable, inverter
    nor(sketch, x)
    x += NOR_WIDTH + CELL_SPACE
    inverter_x = x + NAND_WIDTH + CELL_SPACE
    nand(sketch, x, inverter_x)
    fingers = INVERTER_FINGERS["band"]
    ends["band"], heights["band"] = inverter(sketch, inverter_x, fingers), OUTPUT_VIA
    x = inverter_x + 0.3 + 0.51 * fingers + CELL_SPACE

    right = x - CELL_SPACE
    # enable line under the NANDs
    sketch.box(METAL2, -0.5, -0.5 - LINE_WIDTH / 2, right, -0.5 + LINE_WIDTH / 2)

    # rails, wells and taps
    sketch.box(METAL2, -0.2, 0.1, right + 1.8, 0.9)
    sketch.box(METAL2, -0.2, PMOS_ROW + 0.1, right + 1.8, PMOS_ROW + 1.9)
    sketch.label(METAL2, "vdd", right + 1.3, PMOS_ROW + 1.0)
    for tap in (0.0, right + 0.6):
        sketch.device("ptap1", tap, 0, w="1u", l="1u")
        sketch.cuts(VIA1, tap + 0.08, 0.08, tap + 0.92, 0.92)
        sketch.device("ntap1", tap, PMOS_ROW, w="1u", l="2u")
        sketch.cuts(VIA1, tap + 0.08, PMOS_ROW + 0.1, tap + 0.92, PMOS_ROW + 1.9)
    sketch.box(NWELL, -0.4, PMOS_ROW - 0.4, right + 2.0, PMOS_ROW + 2.4)
    sketch.box(PSD, 1.6 - 0.2, PMOS_ROW - 0.3, right + 0.2, PMOS_ROW + 2.3)
    ends["height"] = heights
    return ends


CELLS = {"tail_dac": tail_dac}


def main(names):
    folder = Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = CELLS[name](layout)
        layout.write(str(folder / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
