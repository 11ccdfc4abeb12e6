"""Layouts of the drawn core, one function a cell, written to build/gds/CELL.gds."""

import os
import sys
from pathlib import Path

# tail_dac unit and legs; design/tail_dac.sp states the same
UNIT_WIDTH = 3.45  # um, 65 uA at vbn
UNIT_LENGTH = 0.5
SWITCH_RATIO = 0.75
DUMMY_RATIO = 0.4
LEG_UNITS = {"base": 17, "band": 2, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}  # units a half-leg

KLAYOUT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

sys.modules.setdefault("pya", db)  # the kit's PCells import pya
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]  # stack levels 1 to 6
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]  # VIAS[k - 1] joins level k to k + 1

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

    def device(self, name, x, y, rotation=0, **parameters):
        variant = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        self.instance(variant, x, y, rotation)

    def instance(self, cell, x, y, rotation=0):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), self.placement * db.DCplxTrans(1, rotation, False, grid(x), grid(y))))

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

    # the ring's lower side runs on under the charge dummies to the logic's last tap, which
    # keeps them within 20 um of a substrate tie (LU.b)
    tie_right = logic_left + ends["last_tap"] + 1.0
    top.device("ptap1", ring_left - 1.0, ring_bottom - 1.0, w="%.2fu" % (tie_right - ring_left + 1.0), l="1u")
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
    last_tap = right + 0.6
    for tap in (0.0, last_tap):
        sketch.device("ptap1", tap, 0, w="1u", l="1u")
        sketch.cuts(VIA1, tap + 0.08, 0.08, tap + 0.92, 0.92)
        sketch.device("ntap1", tap, PMOS_ROW, w="1u", l="2u")
        sketch.cuts(VIA1, tap + 0.08, PMOS_ROW + 0.1, tap + 0.92, PMOS_ROW + 1.9)
    sketch.box(NWELL, -0.4, PMOS_ROW - 0.4, right + 2.0, PMOS_ROW + 2.4)
    sketch.box(PSD, 1.6 - 0.2, PMOS_ROW - 0.3, right + 0.2, PMOS_ROW + 2.3)
    ends["height"], ends["last_tap"] = heights, last_tap
    return ends


# clapp_core: sizes come from its netlist, so a size change there is the only edit; a few
# asserts stop the drawing where a grown device would collide
CORE_NETLIST = Path(__file__).resolve().parent.parent / "design/clapp_core.sp"
KIT_CELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

AXIS_GAP = 4.0  # axis to either half's devices
NPN_PITCH, NPN_RING = 5.8, 3.15  # neighbours share their substrate ring
BASE_BUS, BASE_STACK = (-3.8, -1.02), (-3.8, -1.55)  # about the npn13G2 centre line
EMITTER, COLLECTOR = (-0.785, 0.77), (1.01, 3.9)
BASE_LINE = -2.0  # bottom of the base resistor's Metal1 to the first base
BASE_VIA = -2.4  # a small via stack from each base up to the TopMetal1 line
RF_GUARD = 5.63  # rfcmim cell beyond its MIM
RF_RING = 5.6  # outer edge of its substrate ring
RF_PLATE, MIM_PLATE, BOTTOM_PLATE = 0.36, 0.34, 0.6  # top plate inset, bottom plate overhang
WIDE_SPACE = 0.6  # metal wider than 10 um
MOS_PITCH = 0.38  # finger pitch less l
BAND_LINES = {"band1": 0.55, "band0": 1.35}  # below the bank's top
# rows below the bank's caps: band1's pull-up above band0's, so that band0's node rises
# beyond the end of band1's rest line
STRIP_ROWS = {"divider": 0.5, "pull1": 2.0, "pull0": 3.5}
REST_RELAY = 3.0  # rest lines from Metal1 to Metal2, from the axis
PULL_INSET = 1.0  # a pull-up's band end inside its cap's plate
BANK_SPACE = 1.0  # between the bank's groups
MIM_MAX_AREA = 5625.0  # um2 a MIM polygon (MIM.g)
MIM_SPACE = 0.6  # MIM.b
CONTACT_HEAD = 0.28  # resistor body end to its contact's centre
TOWER = 1.8  # via tower up to TopMetal1, over its 1.64 um minimum
TOPMETAL1_SPACE = 1.64


def netlist_sizes(path=CORE_NETLIST):
    """{instance: {parameter: value in um, or a count}} of one subcircuit's devices."""
    sizes = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=")
                if value.endswith("u"):
                    values[key.lower()] = float(value[:-1])
                elif value.replace(".", "").isdigit():
                    values[key.lower()] = float(value)
        sizes[words[0].lower()] = values
    return sizes


def npn_units(sizes, side="p"):
    """Emitter units of one side's HBT, over its parallel devices (xq_p_first, xq_p_second)."""
    return int(sum(values["nx"] for name, values in sizes.items() if name.startswith(f"xq_{side}_")))


def kit_cell(layout, name):
    """A fixed cell of the kit's sg13g2_pr.gds, copied in once."""
    if layout.has_cell(name):
        return layout.cell(name)
    kit = db.Layout()
    kit.read(str(KIT_CELLS))
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def via_array(sketch, level, x0, y0, x1, y1):
    """Cuts from stack level to level + 1 over a box both metals cover."""
    size, pitch, margin = (0.42, 0.84, 0.45) if level == 5 else (CUT, 0.48, 0.06)
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    left, bottom = (x0 + x1 - (columns - 1) * pitch) / 2, (y0 + y1 - (rows - 1) * pitch) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = grid(left + column * pitch), grid(bottom + row * pitch)
            sketch.box(VIAS[level - 1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(sketch, x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over one box, with cuts between."""
    for level in range(low, high + 1):
        sketch.box(METALS[level - 1], x0, y0, x1, y1)
        if level < high:
            via_array(sketch, level, x0, y0, x1, y1)


def mos_width(fingers, length):
    return 0.3 + fingers * (length + MOS_PITCH)


def mos(sketch, kind, x, top, width, length, fingers):
    """A kit MOS with its active from top - finger down to top; returns column centres and
    gate spans."""
    finger = width / fingers
    sketch.device(kind, x, top - finger, w=f"{width:.3f}u", l=f"{length}u", ng=fingers)
    pitch = length + MOS_PITCH
    columns = [x + 0.15 + pitch * index for index in range(fingers + 1)]
    gates = [(x + 0.34 + pitch * index, x + 0.34 + pitch * index + length) for index in range(fingers)]
    return columns, gates, top - finger


def gate_strap(sketch, gates, edge, direction, rows=1):
    """Poly strap and contacts across all fingers from 0.35 um beyond the active edge
    (direction +1 above it, -1 below); returns the Metal1 strap's outer edge. rows=2 gives
    two rows of contacts at 0.44 um for a gate that carries RF current: a contact is 15 Ohm."""
    near = edge + direction * 0.35
    far = near + direction * (0.3 if rows == 1 else 0.64)
    left, right = gates[0][0] - 0.1, gates[-1][1] + 0.1
    for finger_left, finger_right in gates:
        sketch.box(POLY, finger_left, edge, finger_right, far)
    sketch.box(POLY, left, near, right, far)
    if rows == 1:
        places = [((finger_left + finger_right) / 2, (near + far) / 2) for finger_left, finger_right in gates]
    else:
        count = int((right - left - 0.3) / 0.44) + 1
        start = (left + right - (count - 1) * 0.44) / 2
        places = [(start + 0.44 * index, near + direction * offset) for index in range(count) for offset in (0.15, 0.49)]
    for x, y in places:
        x, y = grid(x), grid(y)
        sketch.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    sketch.box(METAL1, left, near, right, far)
    return far


def column_strap(sketch, columns, y0, y1):
    """Via1 from the chosen source/drain columns onto a Metal2 strap between y0 and y1."""
    for x in columns:
        sketch.box(METAL1, x - 0.145, y0, x + 0.145, y1)
        via_array(sketch, 1, x - 0.145, y0, x + 0.145, y1)


def tap_strap(sketch, x, y0, y1):
    """Via1 from an ntap1 of 1 um placed at x onto the strap."""
    via_array(sketch, 1, x + 0.08, y0, x + 0.92, y1)


def bar_resistor(sketch, model, start, y, length, direction):
    """A kit resistor lying along x from its contact at start, direction +1 or -1; returns the
    far contact's centre."""
    body = start + direction * CONTACT_HEAD
    if direction > 0:
        sketch.device(model, body, y + 0.25, rotation=270, w="0.5u", l=f"{length}u")
    else:
        sketch.device(model, body, y - 0.25, rotation=90, w="0.5u", l=f"{length}u")
    return body + direction * (length + CONTACT_HEAD)


def cap_cells(sizes, name):
    """Side and count of a capacitor drawn as equal square cells NAME_1, NAME_2, ..."""
    cells = [values for key, values in sizes.items() if key == name or key.startswith(name + "_")]
    assert cells and all(values["w"] == values["l"] == cells[0]["w"] for values in cells), f"{name}: equal squares"
    return cells[0]["w"], len(cells)


def rfcmim(sketch, x, y, side, feed):
    """cap_rfcmim with its MIM from (x, y), turned so that the top plate's TopMetal1 feed
    points up or down (feed) and the bottom plate's Metal5 feed the other way: each feed then
    lies on a wire of its own net, not out over the ring's gap (about 0.5 fF a feed)."""
    if feed == "down":
        sketch.device("rfcmim", x + side, y, rotation=90, w=f"{side}u", l=f"{side}u")
    else:
        sketch.device("rfcmim", x, y + side, rotation=270, w=f"{side}u", l=f"{side}u")


BANK_GROUPS = (("band1", "xsb1_p", "xvb1_p", "xcb1_p"), ("band0", "xsb0_p", "xvb0_p", "xcb0_p"))


def bank_columns(sizes):
    """x places in the bank: the main varactor, Cf, and each band group (switch, varactor,
    cap) packed outward from Cf (band1, then band0), so that the cp bridge stays short."""
    def width(name):
        return mos_width(int(sizes[name]["ng"]), sizes[name]["l"])
    cf = cap_cells(sizes, "xcf_p")[0]
    bank = {"var_x": AXIS_GAP + 1.0}
    bank["var_right"] = bank["var_x"] + width("xvar_p")
    # Cf under the varactor, moved out where a wider varactor needs room for Cf's x link
    bank["cf_x"] = max(AXIS_GAP + RF_GUARD, bank["var_right"] + 0.9 + TOWER - cf - BOTTOM_PLATE)
    bank["cf_link"] = (bank["var_right"] + 0.8, bank["cf_x"] + cf + RF_RING - 3.0)
    mos_left = max(bank["var_right"] + 2.01, bank["cf_link"][1]) + BANK_SPACE  # main n-well, Cf's link
    plate_left = bank["cf_x"] + cf + RF_RING + BANK_SPACE  # Cf's ring
    for band, switch_name, varactor_name, cap_name in BANK_GROUPS:
        cap = sizes[cap_name]["w"]
        group = width(switch_name) + 1.4 + width(varactor_name)
        x = grid(max(mos_left, plate_left + BOTTOM_PLATE + cap - 0.5 - group))
        varactor_x = grid(x + width(switch_name) + 1.4)
        varactor_right = varactor_x + width(varactor_name)
        bank[band] = (x, varactor_x, varactor_right + 0.5)  # switch, varactor, MIM's right edge
        mos_left = varactor_right + 2.01 + BANK_SPACE  # this varactor's n-well
        plate_left = varactor_right + 0.5 + BOTTOM_PLATE + BANK_SPACE
    bank["right"] = mos_left - BANK_SPACE
    return bank


def core_geometry(sizes):
    """Heights and widths shared by both halves and the centre."""
    g = {}
    g["row_end"] = AXIS_GAP + 2 * NPN_RING + NPN_PITCH * (npn_units(sizes) - 1)
    (g["c1"], g["c_columns"]), (g["c2"], c2_count) = cap_cells(sizes, "xc1_p"), cap_cells(sizes, "xc2_p")
    assert (g["c1"], g["c_columns"]) == (g["c2"], c2_count), "C1 and C2 alike, a column each pair"
    g["c_pitch"] = g["c1"] + 2 * RF_RING  # rfcmim cells with their rings touching
    g["c_right"] = AXIS_GAP + RF_GUARD + (g["c_columns"] - 1) * g["c_pitch"] + g["c1"]  # last MIM's edge
    # Cc in rows of two cells (one cell alone), Cf in a column
    g["cc"], cc_count = cap_cells(sizes, "xcc_p")
    assert cc_count == 1 or cc_count % 2 == 0, "Cc as one cell or rows of two"
    g["cc_columns"] = min(cc_count, 2)
    g["cc_rows"] = cc_count // g["cc_columns"]
    g["cc_pitch"] = g["cc"] + 2 * RF_RING
    g["cc_block"] = g["cc"] + (g["cc_columns"] - 1) * g["cc_pitch"]  # MIM edge to MIM edge
    g["cf"], g["cf_count"] = cap_cells(sizes, "xcf_p")
    g["cb0"], g["cb1"] = sizes["xcb0_p"]["w"], sizes["xcb1_p"]["w"]
    g["top_y"] = COLLECTOR[1] + WIDE_SPACE + RF_GUARD  # C1 row origin
    g["c2_y"] = g["top_y"] + g["c_pitch"]  # C2 row origin
    g["cc_top_y"] = BASE_BUS[0] - 0.5 - RF_GUARD - g["cc"]  # upper Cc row
    g["cc_y"] = g["cc_top_y"] - (g["cc_rows"] - 1) * g["cc_pitch"]  # lowest Cc row, over the bank
    g["half_end"] = AXIS_GAP + g["cc_block"] + 2 * RF_GUARD
    g["base_end"] = max(g["row_end"], g["c_right"], AXIS_GAP + RF_GUARD + g["cc_block"]) - 0.3
    g["bank_top"] = g["cc_y"] - RF_GUARD - WIDE_SPACE
    g["mos_top"] = g["bank_top"] - 2.65
    g["pmos_bottom"] = g["mos_top"] - sizes["xvar_p"]["w"] / sizes["xvar_p"]["ng"]
    g["stack_bottom"] = g["pmos_bottom"] - 2.9  # varactor gates' stacks to TopMetal1
    g["mim_top"] = g["stack_bottom"] - 2 * BOTTOM_PLATE  # band caps
    g["cf_y"] = g["stack_bottom"] - WIDE_SPACE - g["cf"] - RF_GUARD
    g["cf_low_y"] = g["cf_y"] - (g["cf_count"] - 1) * (g["cf"] + 2 * RF_RING)  # Cf's lowest cell
    g["strip_top"] = g["cf_low_y"] - RF_GUARD - WIDE_SPACE
    g["tap_y"] = g["strip_top"] - max(STRIP_ROWS.values()) - 1.1 - 1.0
    g["rest_y"] = g["strip_top"] + 3.5  # rest switches' active
    # outer edge column (bleed, vss line): beyond Cc's ring and the HBT row
    g["outer"] = max(g["half_end"], g["row_end"] + 1.0, g["c_right"] + RF_GUARD, bank_columns(sizes)["right"] + 1.0)
    # rest filter above C1 and C2, each cap in parts of at most MIM_MAX_AREA stacked upward
    filter_w, filter_l = sizes["xrest_filter1"]["w"], sizes["xrest_filter1"]["l"]
    assert (filter_w, filter_l) == (sizes["xrest_filter2"]["w"], sizes["xrest_filter2"]["l"]), "one filter cap a side"
    g["filter_parts"] = int(-(-filter_w * filter_l // MIM_MAX_AREA))  # rounded up
    g["filter_w"], g["filter_l"] = filter_w, grid(filter_l / g["filter_parts"])
    assert abs(g["filter_l"] * g["filter_parts"] - filter_l) < 0.001, "filter parts on the grid"
    g["filter_y"] = g["c2_y"] + g["c2"] + RF_GUARD + 1.0 + BOTTOM_PLATE
    g["filter_x"] = MIM_SPACE / 2
    g["filter_top"] = g["filter_y"] + g["filter_parts"] * g["filter_l"] + (g["filter_parts"] - 1) * MIM_SPACE
    return g


def filter_plate(layout, g):
    """The top plate of one rest filter part, in its MIM's own um; the inset follows the
    PCell's via fit."""
    variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{g['filter_w']}u", "l": f"{g['filter_l']}u"})
    return variant.dbbox_per_layer(layout.layer(*TOPMETAL1))


def core_half(sketch, side, sizes, g):
    """One tank half, drawn for the n side (x > 0); the p side is its mirror image."""
    gap = AXIS_GAP
    net = {name: name[:-1] + side if name.endswith("x") else name for name in ("bx", "emx", "cx")}

    # HBT row: Nx kit cells side by side, collectors up, bases down, emitters on Metal2
    npn = kit_cell(sketch.layout, "npn13G2")
    for index in range(npn_units(sizes)):
        sketch.instance(npn, gap + NPN_RING + NPN_PITCH * index, 0)
    row_end = g["row_end"]
    sketch.box(METAL1, 0, COLLECTOR[0], row_end, COLLECTOR[1])  # vcc, joined across the axis
    # Each base up a small via stack to the TopMetal1 base line: a Metal1 bus along the
    # row put about 10 fF on bp, full towers 5 fF. The base resistor's end joins the first
    # base on Metal1.
    sketch.box(METAL1, 2.1, BASE_LINE, gap + NPN_RING, BASE_BUS[1])
    sketch.box(METAL1, 2.1, BASE_BUS[0], gap + 0.3, BASE_BUS[1])
    sketch.box(TOPMETAL1, gap + 0.3, BASE_STACK[0], g["base_end"], BASE_STACK[1])
    for index in range(npn_units(sizes)):
        centre = gap + NPN_RING + NPN_PITCH * index
        sketch.box(METAL1, centre - 0.35, BASE_VIA - 0.35, centre + 0.35, BASE_BUS[1])
        stack(sketch, centre - 0.35, BASE_VIA - 0.35, centre + 0.35, BASE_VIA + 0.35, 1, 5)
        via_array(sketch, 5, centre - 0.35, BASE_VIA - 0.35, centre + 0.35, BASE_VIA + 0.35)
    bleed_x = g["outer"] + 1.2
    sketch.box(METAL2, gap + 0.2, EMITTER[0], bleed_x + 0.4, EMITTER[1])
    stack(sketch, gap + 0.2, EMITTER[0], row_end, EMITTER[1], 2, 5)
    sketch.label(METAL1, net["bx"], 2.6, -2.4)
    sketch.label(METAL2, net["emx"], bleed_x, 0)

    # C1 row above the HBT row and the C2 row above it, a column for each pair of cells,
    # all rings touching
    c1, c2, top_y, c2_y = g["c1"], g["c2"], g["top_y"], g["c2_y"]
    c1_x = gap + RF_GUARD
    sketch.box(METAL5, gap + 0.2, EMITTER[0], g["c_right"] + BOTTOM_PLATE, 3.0)
    # The emitter's Metal5 reaches on under the TopMetal1 base line, open around the base
    # vias: the line's load moves from ground to the emitter, where it adds to C1.
    hole = 0.35 + 0.3
    centres = [gap + NPN_RING + NPN_PITCH * index for index in range(npn_units(sizes))]
    sketch.box(METAL5, gap + 0.2, BASE_STACK[0], g["base_end"], BASE_VIA - hole)
    sketch.box(METAL5, gap + 0.2, BASE_VIA + hole, g["base_end"], EMITTER[0] + 0.1)
    for left, right in zip([gap + 0.2 - hole] + centres, centres + [g["base_end"] + hole]):
        sketch.box(METAL5, left + hole, BASE_VIA - hole, right - hole, BASE_VIA + hole)
    # emitter link from C1's plate to C2's: Metal5, then TopVia1 clear of C1's top plate
    link_bottom, link_top = top_y + c1 - RF_PLATE + TOPMETAL1_SPACE + 0.1, c2_y - BOTTOM_PLATE - 0.7
    for column in range(g["c_columns"]):
        x = c1_x + column * g["c_pitch"]
        rfcmim(sketch, x, top_y, c1, "down")
        rfcmim(sketch, x, c2_y, c2, "down")
        sketch.box(METAL5, x - BOTTOM_PLATE, 3.0, x + c1 + BOTTOM_PLATE, top_y - BOTTOM_PLATE + 0.1)
        sketch.box(METAL5, x + RF_PLATE, top_y + c1, x + c1 - RF_PLATE, link_top)
        via_array(sketch, 5, x + RF_PLATE, link_bottom, x + c1 - RF_PLATE, link_top)
        sketch.box(TOPMETAL1, x + RF_PLATE, link_bottom, x + c1 - RF_PLATE, c2_y + 1.0)
        # Base up into C1's top plate over the emitter's Metal5, which shields it: about
        # 40 fF from base to emitter, which adds to C1, instead of load on the base.
        sketch.box(TOPMETAL1, x + RF_PLATE, BASE_STACK[0], x + c1 - RF_PLATE, top_y + 1.0)
        # C2's bottom plate onto its ring
        ring_x, ring_y = x + c2 + RF_RING - 2.0, c2_y + c2 / 2 + 2.5
        stack(sketch, ring_x + 0.1, ring_y, ring_x + 1.9, ring_y + 3.0, 1, 5)
        sketch.box(METAL5, x + c2, ring_y, ring_x + 1.9, ring_y + 3.0)
    c2_x = x  # outermost column

    # Cc in rows under the HBT row: the upper row's top plates up to the base line, each
    # lower row's to the one above; bottom plates joined down the columns and along the
    # lowest row on an x bus, where the bank's x strips rise into them
    cc, cc_x, cc_y, cc_top_y = g["cc"], gap + RF_GUARD, g["cc_y"], g["cc_top_y"]
    for column in range(g["cc_columns"]):
        x = cc_x + column * g["cc_pitch"]
        sketch.box(TOPMETAL1, x + RF_PLATE, cc_top_y + cc - RF_PLATE - 0.3, x + cc - RF_PLATE, BASE_STACK[1])
        for row in range(g["cc_rows"]):
            y = cc_top_y - row * g["cc_pitch"]
            rfcmim(sketch, x, y, cc, "up")
            if row:
                above = y + g["cc_pitch"]
                sketch.box(TOPMETAL1, x + RF_PLATE, y + cc - RF_PLATE - 0.3, x + cc - RF_PLATE, above + RF_PLATE + 0.3)
                sketch.box(METAL5, x - BOTTOM_PLATE, y + cc, x + cc + BOTTOM_PLATE, above)

    # emitter bleed down the outer side, onto the outer vss line
    bleed = sizes["xbleed_p"]["l"]
    bleed_top = -1.6
    sketch.device("rppd", bleed_x - 0.25, bleed_top - bleed, w="0.5u", l=f"{bleed}u")
    sketch.box(METAL1, bleed_x - 0.23, bleed_top + 0.13, bleed_x + 0.23, -0.3)
    sketch.via1(bleed_x, -0.5)
    bottom_head = bleed_top - bleed - CONTACT_HEAD
    edge_x = bleed_x + 1.0
    sketch.box(METAL1, g["half_end"] - 0.6, bottom_head - 0.15, edge_x + 0.6, bottom_head + 0.15)

    # vss on Metal1 down the outer edge: C2's and Cc's rings onto the substrate strip;
    # Cc's from its lowest corner, below the bleed
    ring_link = c2_y + c2 / 2 + 8.0
    sketch.box(METAL1, edge_x, g["tap_y"] + 0.1, edge_x + 0.6, g["filter_y"] - BOTTOM_PLATE - 0.3)
    sketch.box(METAL1, c2_x + c2 + RF_RING - 1.0, ring_link, edge_x + 0.6, ring_link + 2.0)
    corner = cc_y - RF_RING + 1.0
    cc_link = min(bottom_head - 3.0, corner)
    sketch.box(METAL1, g["half_end"] - 1.5, cc_link - 0.5, g["half_end"] - 0.5, corner)
    sketch.box(METAL1, g["half_end"] - 1.5, cc_link - 0.5, edge_x + 0.6, cc_link + 0.5)

    # base bias resistor in the centre column, from the base bus down to vbias
    rb = sizes["xrb_p"]["l"]
    rb_top = BASE_BUS[0] - 0.1
    sketch.device("rppd", 2.35, rb_top - rb, w="0.5u", l=f"{rb}u")
    vbias_y = rb_top - rb - CONTACT_HEAD
    sketch.via1(2.6, vbias_y)
    sketch.box(METAL2, 0, vbias_y - 0.15, 2.76, vbias_y + 0.15)

    # bank under Cc: x straps over the devices' top halves, band node straps under them
    mos_top, bank_top = g["mos_top"], g["bank_top"]
    upper = (mos_top - 2.2, mos_top - 0.3)
    lower = (mos_top - 4.7, mos_top - 3.0)
    # x towers' Metal5 strips rise into the x bus along the lowest Cc row
    plate_bottom, plate_left = cc_y - BOTTOM_PLATE + 0.3, cc_x - BOTTOM_PLATE

    def x_stack(left, right):
        """x strap up to Metal5 over its whole width, and a strip as wide into the x bus:
        the tank current flows here, and a via is 9 Ohm."""
        stack(sketch, left, upper[0], right, upper[1], 2, 5)
        sketch.box(METAL5, left, upper[0], right, plate_bottom)

    # varactor bias resistor: x end stacked up to Metal5, vvar end across the axis
    rx = sizes["xrx_p"]["l"]
    rx_bottom = bank_top + 1.2
    sketch.device("rppd", 2.35, rx_bottom, w="0.5u", l=f"{rx}u")
    head = rx_bottom - CONTACT_HEAD
    stack(sketch, 2.2, head - 0.4, 3.0, head + 0.4, 1, 5)
    rx_link = head
    vvar_y = rx_bottom + rx + CONTACT_HEAD
    sketch.via1(2.6, vvar_y)
    sketch.box(METAL2, 0, vvar_y - 0.15, 2.76, vvar_y + 0.15)

    ends = {}  # band lines' far ends

    def varactor(x, name, strap):
        """PMOS varactor at x with its n-well tap beside it, source, drain and tap on one
        Metal2 strap; gates down to TopMetal1 over the whole width. Returns its span. One
        wider than 18 um gets a tap at each end (LU.a: 20 um to a tap)."""
        values = sizes[name]
        width = mos_width(int(values["ng"]), values["l"])
        columns, gates, bottom = mos(sketch, "pmos", x, mos_top, values["w"], values["l"], int(values["ng"]))
        taps = [x + width + 0.7] + ([x - 1.7] if width > 18 else [])
        for tap in taps:
            sketch.device("ntap1", tap, bottom, w="1u", l=f"{mos_top - bottom:.2f}u")
            tap_strap(sketch, tap, *strap)
        sketch.box(NWELL, min(taps + [x]) - 0.31, bottom - 0.31, taps[0] + 1.31, mos_top + 0.31)
        column_strap(sketch, columns, *strap)
        sketch.box(METAL2, min(taps + [x]), strap[0], taps[0] + 1.0, strap[1])
        far = gate_strap(sketch, gates, bottom, -1, rows=2)
        sketch.box(METAL1, x, g["stack_bottom"], x + width, far)
        stack(sketch, x, g["stack_bottom"], x + width, far - 0.1, 1, 6)
        return x, x + width

    def switch(x, name, band):
        """NMOS band switch at x: gate up to its band line, even columns (x) up to the plate,
        odd columns (band node) on the lower strap."""
        values = sizes[name]
        width = mos_width(int(values["ng"]), values["l"])
        columns, gates, bottom = mos(sketch, "nmos", x, mos_top, values["w"], values["l"], int(values["ng"]))
        column_strap(sketch, columns[0::2], *upper)
        x_stack(x, x + width)
        column_strap(sketch, columns[1::2], *lower)
        stack(sketch, x, lower[0], x + width, lower[1], 2, 5)
        gate_strap(sketch, gates, mos_top, 1)
        riser = (gates[0][0] + gates[-1][1]) / 2
        band_y = bank_top - BAND_LINES[band]
        sketch.box(METAL1, riser - 0.15, mos_top + 0.35, riser + 0.15, band_y)
        sketch.via1(riser, band_y)
        ends[band] = riser
        return x + width

    # main group, nearest the axis: varactor over Cf
    bank = bank_columns(sizes)
    var_x, var_right = bank["var_x"], bank["var_right"]
    var_span = varactor(var_x, "xvar_p", upper)
    stack(sketch, var_x, upper[0], var_right, upper[1], 2, 5)
    sketch.box(METAL5, max(var_x, plate_left + 0.3), upper[0], var_right, plate_bottom)
    sketch.box(METAL5, 2.2, rx_link - 0.4, var_right, rx_link + 0.4)
    cf, cf_y, cf_x = g["cf"], g["cf_y"], bank["cf_x"]
    cf_low_y = g["cf_low_y"]
    rfcmim(sketch, cf_x, cf_y, cf, "up")
    # further cells below, each joined to the one above: top (cp) on TopMetal1, bottom
    # (x) on Metal5
    for index in range(1, g["cf_count"]):
        y, above = cf_y - index * (cf + 2 * RF_RING), cf_y - (index - 1) * (cf + 2 * RF_RING)
        rfcmim(sketch, cf_x, y, cf, "down")
        sketch.box(TOPMETAL1, cf_x + RF_PLATE, y + cf - RF_PLATE - 0.3, cf_x + cf - RF_PLATE, above + RF_PLATE + 0.3)
        sketch.box(METAL5, cf_x - BOTTOM_PLATE, y + cf, cf_x + cf + BOTTOM_PLATE, above)
    # Cf's bottom plate up to Cc's beside the varactor, wide: Cf's share of the tank current flows here
    cf_link = bank["cf_link"]
    assert cf_link[0] + TOWER < cf_x + cf + BOTTOM_PLATE, "Cf's x link beside the varactor"
    sketch.box(TOPMETAL1, var_span[0], cf_y + cf - RF_PLATE - 0.3, min(var_span[1], cf_x + cf - RF_PLATE), g["stack_bottom"] + 0.1)
    sketch.box(METAL5, cf_link[0], cf_y + cf, cf_link[1], plate_bottom)

    # band groups: switch, varactor and tap over the band cap
    caps = {}
    for band, switch_name, varactor_name, cap_name in BANK_GROUPS:
        cap = g[cap_name[1:4]]
        x, varactor_x, mim_right = bank[band]
        switch_right = switch(x, switch_name, band)
        span = varactor(varactor_x, varactor_name, lower)
        sketch.box(METAL2, x, lower[0], span[0], lower[1])
        mim_left = mim_right - cap
        sketch.device("cmim", mim_left, g["mim_top"] - cap, w=f"{cap}u", l=f"{cap}u")
        sketch.box(TOPMETAL1, span[0], g["mim_top"] - MIM_PLATE - 0.3, span[1], g["stack_bottom"] + 0.1)
        sketch.box(METAL5, x, g["mim_top"] + BOTTOM_PLATE - 0.1, switch_right, lower[1])
        caps[band] = {"left": x, "plate": (mim_left - BOTTOM_PLATE, mim_right + BOTTOM_PLATE),
                      "bottom": g["mim_top"] - cap - BOTTOM_PLATE, "top_plate": (mim_left + MIM_PLATE, mim_right - MIM_PLATE)}
    bus_right = max(cc_x + g["cc_block"] + BOTTOM_PLATE, max(ends.values()) + 1.0)
    assert bus_right < g["half_end"] - 1.0, "the x bus inside the half"
    sketch.box(METAL5, cc_x - BOTTOM_PLATE, cc_y - BOTTOM_PLATE, bus_right, cc_y + 2.0)
    # band lines along the bank's top, joined across the axis
    for band, end in ends.items():
        y = bank_top - BAND_LINES[band]
        sketch.box(METAL2, 0, y - 0.2, end + 0.2, y + 0.2)

    # cp: Cf's and the band caps' top plates joined at mid height, and down to the bottom edge
    cf_plate = (cf_y + RF_PLATE, cf_y + cf - RF_PLATE)
    band_plates = [g["mim_top"] - g[name] + MIM_PLATE for name in ("cb0", "cb1")]
    bridge = (max(cf_plate[0], *band_plates) + 0.1, min(cf_plate[1], g["mim_top"] - MIM_PLATE) - 0.1)
    assert bridge[1] - bridge[0] > 1.64, "cp bridge"
    sketch.box(TOPMETAL1, cf_x + cf - RF_PLATE - 1.0, bridge[0], caps["band0"]["top_plate"][0] + 1.0, bridge[1])
    edge = g["tap_y"]
    # full width: the whole series current comes in from the coil here
    sketch.box(TOPMETAL1, cf_x + RF_PLATE, edge, cf_x + cf - RF_PLATE, cf_low_y + RF_PLATE + 1.0)
    ring_right = cf_x + cf + RF_RING
    sketch.box(METAL1, ring_right - 1.5, edge + 0.1, ring_right - 0.5, cf_low_y - RF_RING + 1.0)  # Cf's ring to vss
    sketch.label(TOPMETAL1, net["cx"], cf_x + cf / 2, edge + 1.0)

    # pull-ups in the strip under their caps: the band node rises straight into its cap's
    # plate on Metal5, and the rest line, which carries no RF, runs in from the axis, on
    # Metal1 past the rest switches' drains, then on Metal2 over Cf's vss link
    strip = g["strip_top"]
    for band, row, name in (("band1", "pull1", "xpull1_p"), ("band0", "pull0", "xpull0_p")):
        y = strip - STRIP_ROWS[row]
        band_end = caps[band]["plate"][1] - PULL_INSET
        rest_end = band_end - sizes[name]["l"] - 2 * CONTACT_HEAD
        bar_resistor(sketch, "rhigh", rest_end, y, sizes[name]["l"], 1)
        sketch.box(METAL1, 0, y - 0.15, REST_RELAY + 0.16, y + 0.15)
        sketch.via1(REST_RELAY, y)
        sketch.box(METAL2, REST_RELAY - 0.15, y - 0.15, rest_end + 0.15, y + 0.15)
        sketch.via1(rest_end, y)
        stack(sketch, band_end - 0.4, y - 0.4, band_end + 0.4, y + 0.4, 1, 5)
        sketch.box(METAL5, band_end - 1.2, y - 0.4, band_end + 0.4, caps[band]["bottom"] + 1.0)
    band_ends = [caps[band]["plate"][1] - PULL_INSET for band in ("band1", "band0")]
    assert band_ends[0] + 0.4 + WIDE_SPACE < band_ends[1] - 1.2, "band0's node beyond band1's"

    # rest filter above C1 and C2, in parts stacked upward; top plates (rest) join on the
    # axis, bottom plates (vss) join across it and drop onto the outer vss line
    for index in range(g["filter_parts"]):
        y = g["filter_y"] + index * (g["filter_l"] + MIM_SPACE)
        sketch.device("cmim", g["filter_x"], y, w=f"{g['filter_w']}u", l=f"{g['filter_l']}u")
    # one TopMetal1 over all parts, edge on edge with the PCell's plates: the plates' gaps
    # are under TopMetal1's 1.64 um space
    inset = filter_plate(sketch.layout, g)
    sketch.box(TOPMETAL1, g["filter_x"] + inset.left, g["filter_y"] + inset.bottom,
               g["filter_x"] + inset.right, g["filter_top"] - g["filter_l"] + inset.top)
    plate_edge = g["filter_y"] - BOTTOM_PLATE
    stack(sketch, edge_x - 1.4, plate_edge - 2.2, edge_x + 0.6, plate_edge, 1, 5)
    # Metal5 from the outer edge into the filter's bottom plate
    filter_right = g["filter_x"] + g["filter_w"]
    sketch.box(METAL5, min(edge_x - 1.4, filter_right - 2.0), plate_edge - 2.2, edge_x + 0.6, plate_edge + 0.5)


def core_centre(sketch, sizes, g):
    """Shared parts on the axis: rest switches, rest divider, band drops, vdd, substrate strip."""
    rest_y, strip = g["rest_y"], g["strip_top"]
    divider_y = strip - STRIP_ROWS["divider"]
    # rest switches in one n-well, sources inward on the rest node, drains out to the rest lines
    width, length = sizes["xrestsw0"]["w"], sizes["xrestsw0"]["l"]
    assert (width, length) == (sizes["xrestsw1"]["w"], sizes["xrestsw1"]["l"]), "rest switches alike"
    switch_width = mos_width(1, length)
    contact_y = rest_y + width + 0.45
    for direction, band, row in ((-1, "band0", "pull0"), (1, "band1", "pull1")):
        x = 0.6 if direction > 0 else -0.6 - switch_width
        columns, gates, _ = mos(sketch, "pmos", x, rest_y + width, width, length, 1)
        source, drain = columns if direction > 0 else columns[::-1]
        gate = (gates[0][0] + gates[0][1]) / 2
        sketch.box(METAL1, source - 0.08, rest_y - 0.5, source + 0.08, rest_y)
        sketch.box(METAL1, drain - 0.08, rest_y - 0.9, drain + 0.08, rest_y)
        sketch.via1(drain, rest_y - 0.7)
        row_y = strip - STRIP_ROWS[row]
        sketch.box(METAL2, drain - 0.15, row_y - 0.15, drain + 0.15, rest_y - 0.5)
        sketch.via1(drain, row_y)
        sketch.box(POLY, gates[0][0], rest_y + width, gates[0][1], contact_y)
        sketch.contact(gate, contact_y)
        sketch.via1(gate, contact_y)
        sketch.via2(gate, contact_y)
        band_y = g["bank_top"] - BAND_LINES[band]
        sketch.box(METAL3, gate - 0.15, contact_y, gate + 0.15, band_y)
        sketch.via2(gate, band_y)
        sketch.label(METAL2, band, gate, band_y)
    sketch.box(METAL1, -0.83, rest_y - 0.5, 0.83, rest_y - 0.2)
    sketch.box(METAL1, -0.15, divider_y, 0.15, rest_y - 0.2)
    tap_y = contact_y + 0.45
    sketch.device("ntap1", -0.5, tap_y, w="1u", l="1u")
    sketch.box(NWELL, -2.1, rest_y - 0.31, 2.1, tap_y + 1.24)

    # divider: rest_top to the left, rest_bottom to the right, the rest node between
    vdd_end = bar_resistor(sketch, "rhigh", -2.5, divider_y, sizes["xrest_top"]["l"], -1)
    vss_end = bar_resistor(sketch, "rhigh", 2.5, divider_y, sizes["xrest_bottom"]["l"], 1)
    sketch.box(METAL1, -2.73, divider_y - 0.15, 2.73, divider_y + 0.15)

    # vdd: the well tap and the divider's top end on Metal3
    vdd_y = strip + 1.0
    sketch.via1(0, tap_y + 0.5)
    sketch.via2(0, tap_y + 0.5)
    sketch.box(METAL3, -0.15, vdd_y - 0.15, 0.15, tap_y + 0.5)
    sketch.box(METAL3, vdd_end - 0.15, vdd_y - 0.15, 0.15, vdd_y + 0.15)
    sketch.box(METAL3, vdd_end - 0.15, divider_y, vdd_end + 0.15, vdd_y + 0.15)
    stack(sketch, vdd_end - 0.4, divider_y - 0.4, vdd_end + 0.4, divider_y + 0.4, 1, 3)
    sketch.label(METAL3, "vdd", vdd_end, vdd_y)

    # rest node up the axis on Metal4 to the filter above C1 and C2, clear of vdd's Metal3
    rest_via = strip + 0.25
    stack(sketch, -0.2, rest_via - 0.2, 0.2, rest_via + 0.2, 1, 4)
    tower_top = g["filter_y"] - BOTTOM_PLATE - WIDE_SPACE
    tower_bottom = tower_top - TOWER
    sketch.box(METAL4, -0.25, rest_via - 0.2, 0.25, tower_bottom + 0.5)
    stack(sketch, -TOWER / 2, tower_bottom, TOWER / 2, tower_top, 4, 6)
    # top plates joined over the axis, 2 um into each side's plate
    inset = filter_plate(sketch.layout, g)
    reach = g["filter_x"] + inset.left + 2.0
    sketch.box(TOPMETAL1, -reach, tower_bottom, reach, g["filter_top"] - g["filter_l"] + inset.top)

    # substrate strip along the bottom edge; the divider's low end drops onto it
    half = g["outer"] + 3.0
    sketch.device("ptap1", -half, g["tap_y"], w=f"{2 * half:.2f}u", l="1u")
    sketch.box(METAL1, vss_end - 0.16, g["tap_y"] + 0.5, vss_end + 0.16, divider_y)
    sketch.label(METAL1, "vss", 0, g["tap_y"] + 0.5)


def clapp_core(layout):
    cell = layout.create_cell("clapp_core")
    top = Sketch(layout, cell)
    sizes = netlist_sizes()
    g = core_geometry(sizes)
    core_half(top, "n", sizes, g)
    core_half(top.moved(db.DCplxTrans(1, 180, True, 0, 0)), "p", sizes, g)
    core_centre(top, sizes, g)
    top.label(METAL1, "vcc", 0, (COLLECTOR[0] + COLLECTOR[1]) / 2)
    rb_bottom = BASE_BUS[0] - 0.1 - sizes["xrb_p"]["l"] - CONTACT_HEAD
    top.label(METAL2, "vbias", 0, rb_bottom)
    top.label(METAL2, "vvar", 0, g["bank_top"] + 1.2 + sizes["xrx_p"]["l"] + CONTACT_HEAD)
    return cell


CELLS = {"tail_dac": tail_dac, "clapp_core": clapp_core}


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
