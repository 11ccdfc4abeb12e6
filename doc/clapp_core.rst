Clapp core
==========

The core is the balanced Clapp oscillator without its coil: the HBT pair
(npn13G2, Nx 12 a side as two Nx 6 devices), the feedback caps C1 (base to
emitter) and C2 (emitter to ground), the emitter bleeds, the base bias
resistors, the 6 pF coupling caps Cc from each base to its x node, and on each x
node the series branch to the coil end: Cf and the main varactor, and the two
band steps (a cap, a varactor and an NMOS switch to x each). The rest network
(two PMOS rest switches of 4 um, the rest divider, four rhigh pull-ups of 20
kOhm and a 20 pF filter on the rest node) holds an open band node at 0.72 V, 0.6
of vdd. The coil stays a model outside the cell (``design/coil.sp``); cp and cn
are ports at the cell's bottom edge.

``layout/draw.py`` reads every device size from ``design/clapp_core.sp``, so a
size change is an edit of the netlist alone: C1 and C2 are drawn as columns of
equal cells (as many as the netlist has), Cc as one cell or rows of two, Cf as a
column. Positions follow the sizes, and a few asserts stop the script where a
grown device would collide. Three trial netlists drew clean and matched (DRC and
LVS through a private configuration, commit 02c5cc1): Cc as one 63.2 um cell
with two C1 and C2 of 17.7 um and one Cf of 15.3 um; Cc as two 44.7 um cells
with three C1 and C2 of 14.4 um and three Cf of 8.8 um; Cc as six 25.8 um cells
with six C1 and C2 of 10.2 um. After a size change, run ``make layout`` and DRC
again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vcc
     - Metal1
     - collectors, a bus over both HBT rows
   * - vdd
     - Metal3
     - logic supply: rest switches' n-well and the rest divider
   * - vss
     - Metal1
     - ground: substrate strip along the bottom edge, guard rings joined to it
   * - bp, bn
     - Metal1
     - bases (the tank's output to the detector and the buffer)
   * - cp, cn
     - TopMetal1
     - coil ends, at the bottom edge
   * - emp, emn
     - Metal2
     - emitters, to the tail DAC, at the outer edges
   * - vbias
     - Metal2
     - base bias, through 8 kOhm to each base
   * - vvar
     - Metal2
     - varactor bias, through 2 kOhm to each x node
   * - band0, band1
     - Metal2
     - band bits, vdd CMOS

Layout
------

.. image:: plots/clapp_core_layout.png

The n half is drawn once and mirrored about the vertical axis for the p half, so
every _p device is the mirror image of its _n device, with mirrored routes of
equal length. The two HBT rows lie side by side on one line across the axis.
The shared parts (rest switches, rest divider, the rest line, the joins of
vbias, vvar, band0, band1, vcc and vss) sit on the axis. The cell is 203.8 by
288.3 um (58742 um2).

From top to bottom, each half holds:

- The rest filter cap (cap_cmim, 81.5 um) as two MIMs of 81.5 by 40.75 um (MIM.g
  allows 5625 um2 a MIM), above C2's row and beyond its guard rings, so no RF node
  runs beside it. One TopMetal1 sheet covers both top plates; a TopMetal1 strip on
  the axis joins the two sides to the rest line. The bottom plates join across
  the axis and reach the outer vss line on Metal5.
- C2's row over C1's row (cap_rfcmim, 12.5 um, four cells each), a column for
  each C1 and C2 pair, all guard rings touching. The emitter runs on Metal5 along
  the HBT row and up into each C1 bottom plate, then through TopVia1 above C1's
  top plate to C2's. The base rises on TopMetal1 into each C1 top plate over the
  emitter's Metal5, which shields it: the strips' load goes to the emitter, where
  it adds to C1, instead of to ground.
- The HBT row: twelve of the kit's npn13G2 cells from sg13g2_pr.gds, 5.8 um
  apart, neighbours sharing their substrate rings. Collectors go up onto the
  Metal1 vcc bus; each base goes up its own via stack (0.7 um pads) to a
  TopMetal1 base line under the row; emitters go onto Metal2 to Metal5 over the
  emitter windows. The emitter's Metal5 also runs under the base line, open
  around the base vias.
- Cc (cap_rfcmim, 31.6 um, four cells) in two rows of two. The upper row's top
  plates rise on TopMetal1 into the base line, the lower row's join the upper's;
  the bottom plates join down each column on Metal5 and along the lower row on a
  Metal5 x bus, into which the bank's x strips rise.
- The bank, under Cc: the main varactor (140 um, an n-well tap at each end, since
  LU.a allows 20 um to a tap) over Cf (cap_rfcmim, 10.8 um, two cells, one under
  the other), then band1 (switch, varactor and tap over its cap) and band0,
  packed outward from Cf. The band switches' gates rise to the band lines along
  the bank's top, their x sides up to the x bus, their band node sides down to
  the band cap. A TopMetal1 bridge at the caps' mid height joins the top plates
  (cp), and TopMetal1 as wide as Cf's top plate takes cp to the bottom edge,
  where the coil's whole series current comes in.
- A strip under the caps: the rest divider, the pull-ups (rhigh, 7.33 um), the
  rest switches and the substrate strip, as on the first tank's drawing.

Each cap_rfcmim is turned so that its top plate's TopMetal1 feed and its bottom
plate's Metal5 feed, which the cell draws out through its guard ring, lie on
wires of their own nets: a feed out over the ring costs about 0.5 fF. The base
resistors and the varactor bias resistors stand on the axis. The emitter bleeds
(rppd, 60 um) run down the outer edges, and a Metal1 line there joins the guard
rings of C2 and Cc and the filter's bottom plates to the substrate strip.

Each side's two Nx 6 devices are drawn as twelve kit cells (Nx 1) with their
bases, collectors and emitters joined; signoff's LVS matches them to the
schematic's two devices, and the split capacitors (four C1, C2 and Cc cells, two
Cf cells, four filter MIMs) to the schematic's cells as parallel caps.

The extraction holds no resistance (parasitics = "c"), so the tank benches do
not see the routes' resistance, though the tank's Q does: Magic puts a Via1 to
Via4 cut at 9 Ohm and a gate contact at 15 Ohm. So the varactor gates, the x
straps and the band node straps keep stacks as wide as their devices, the
varactors' gates have two rows of contacts, Cf reaches the x bus on a 5 um Metal5
link, and the plates' joins are as wide as the plates; only the bases, which
carry base current alone, have small via stacks. No route was narrowed to lower
the extracted capacitance where it carries the tank's current.

Results
-------

``signoff run -j 1 signoff/core.toml --only drc,lvs,pex,faults`` on commit
89661fe: DRC 0 errors and LVS match for both cells (clapp_core 58742 um2,
tail_dac 4561.5 um2); the layout fault (tests/faults/dac_source_strap_open.patch)
is still caught.

Wiring capacitance of each RF node to ground, one side (fF; ``make
node-capacitance`` on commit 89661fe; the n side is within 0.03 fF). The kit
cells' share is Magic's count for the same cells drawn alone (``signoff
extract`` of a cell holding one cap_rfcmim or cap_cmim), summed over the cells on
the node:

.. list-table::
   :header-rows: 1

   * - Node
     - To ground
     - Kit cells' plates
     - Drawn wiring
     - Coupled to other nets
   * - xp
     - 60.3
     - 54.6: bottom plates of four Cc (12.2 each) and two Cf (2.9 each)
     - 5.7
     - 117.7 (bp, cp, band nodes)
   * - bp
     - 29.1
     - 29.0: top plates of four Cc (5.0 each) and four C1 (2.2 each)
     - about 0, the feeds' savings included
     - 99.2 (emp, xp)
   * - cp
     - 29.1
     - 8.9: top plates of two Cf (2.0 each), cb0 (2.0) and cb1 (2.9)
     - 20.2
     - 46.2 (xp, band nodes)
   * - emp
     - 55.6
     - 22.7: bottom plates of four C1 (3.5 each), top plates of four C2 (2.2 each)
     - 32.9
     - 68.2 (bp, vcc)

So x and the bases carry almost nothing but the kit cells' own plates. Magic
counts a cap_rfcmim's Metal5 bottom plate to the substrate, 12.2 fF for a 31.6 um
cell, which the kit's model already holds as its Cox, 12.9 fF for the same cell
(signoff/pending, extraction_mim_bottom_plate). It also counts the edges of the
TopMetal1 top plate at 37.4 aF/um, which the model has no element for. Both grow with the number of cells: the same capacitance as fewer, larger
cells carries less (one cell drawn alone, top and bottom plate, fF):

.. list-table::
   :header-rows: 1

   * - Side (um)
     - Top plate
     - Bottom plate
   * - 10.8
     - 2.0
     - 2.9
   * - 12.5
     - 2.2
     - 3.5
   * - 17.7
     - 3.0
     - 5.3
   * - 25
     - 4.1
     - 8.6
   * - 31.6
     - 5.0
     - 12.2
   * - 44.7
     - 6.9
     - 21.2
   * - 63.2
     - 9.6
     - 38.1

Cc as four 31.6 um cells puts 20.1 fF on the base and 48.8 fF on x; as two 44.7
um cells 13.9 and 42.4; as one 63.2 um cell 9.6 and 38.1. C1 as four 12.5 um
cells puts 8.9 fF on the base; as one 25 um cell 4.1.

Tank bench, tail off (``signoff sim signoff/core.toml tank --corner
tt,slow_cold,fast_hot`` on commit 89661fe, main's tail DAC with its 2-unit band
leg merged, both cells extracted, against ``signoff/forgeclapp.toml`` on the
schematic with its wire estimates). The highest edge is band 00 at vtune 0.1 V,
the lowest band 11 at 1.1 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest edge: GHz, Q, Ohm
     - Lowest edge: GHz, Q, Ohm
     - Highest, schematic
     - Lowest, schematic
   * - tt
     - 5.338, 12.06, 177
     - 4.451, 9.88, 282
     - 5.670, 13.01, 217
     - 4.567, 10.21, 312
   * - slow_cold
     - 5.256, 12.16, 175
     - 4.389, 9.72, 276
     - 5.571, 13.04, 212
     - 4.503, 10.07, 304
   * - fast_hot
     - 5.426, 11.91, 179
     - 4.522, 9.93, 286
     - 5.779, 12.80, 222
     - 4.640, 10.24, 317

tank_q_extracted (Q 10) misses at the lowest edge at every corner, 9.72 at
slow_cold. The highest edge moves 330 MHz down and its resistance 18% at tt.
What each node's wiring to ground costs, at tt: copies of the tt deck with that
wiring removed, run in ngspice outside the benches (not a sign-off bench):

.. list-table::
   :header-rows: 1

   * - Wiring to ground removed
     - Highest edge: GHz, Q, Ohm
     - Lowest edge: GHz, Q, Ohm
   * - none
     - 5.338, 12.06, 177
     - 4.451, 9.88, 282
   * - on x
     - 5.387, 12.30, 194
     - 4.518, 10.05, 300
   * - on x, Magic's 54.6 fF of kit-cell bottom plates only
     - 5.382, 12.26, 193
     - 4.512, 10.02, 298
   * - on the bases
     - 5.357, 12.17, 185
     - 4.478, 9.95, 292
   * - on the coil ends
     - 5.472, 12.49, 186
     - 4.527, 9.95, 289
   * - on the emitters
     - 5.345, 12.10, 180
     - 4.462, 9.91, 286
   * - on x, the bases and the coil ends
     - 5.548, 12.76, 214
     - 4.628, 10.21, 317
   * - on every net
     - 5.614, 12.96, 222
     - 4.659, 10.20, 325

The coil ends' 29 fF move the band most, about 4.6 MHz a fF at the highest edge;
x's load, nearly all of it the kit cells' bottom plates, costs most resistance.

Start-up margin (the pair's negative conductance over the tank's own at the
bases, first code 10000; ``signoff sim CONFIG startup_margin --corner
tt,slow_cold,fast_hot`` on commit 89661fe, with CONFIG a private copy of
``signoff/forgeclapp.toml`` whose drawn cells take the netlists of ``make
extract``, parallel fingers merged, and no wire estimate inside the core):

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_lowest_r, extracted
     - margin_lowest_r, Magic's kit-cell bottom plates on x taken off
     - margin_lowest_r, schematic
   * - tt
     - 1.212
     - 1.337
     - 1.469
   * - slow_cold
     - 1.347
     - 1.482
     - 1.620
   * - fast_hot
     - 1.103
     - 1.220
     - 1.348

margin_min equals margin_lowest_r in each extracted run (band 00, vtune 0.1 V).
The row's 1.3 is missed at tt and fast_hot on the drawn core; the second tank's
sizing has to hold it with these loads. Each extracted run took about 27 s of CPU
a corner, the schematic one about 15 s.

``make layout`` writes ``build/gds/clapp_core.gds`` (under a second), and
``$PYTHON_EXE layout/picture.py clapp_core doc/plots/clapp_core_layout.png 1000``
the picture above. ``signoff extract signoff/core.toml clapp_core`` takes about
4 s.
