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
size change is an edit of the netlist alone. Positions follow the sizes, and a
few asserts stop the script where a grown device would collide. Three trial
netlists (Cc of 58 um with band1's switch and varactor a finger larger; Nx 10
with C1 and C2 of 25 um, Cf of 12 um and cb1 of 15 um; a main varactor of 16
fingers) drew clean and matched on the earlier drawing of commit ef320cd; they
were not repeated on this one, whose bank and strip are placed anew. After a
size change, run ``make layout`` and DRC again.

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
vbias, vvar, band0, band1, vcc and vss) sit on the axis. The cell is 164.8 by
241.5 um (39793 um2); the rest filter takes 84 um of its height.

From top to bottom, each half holds:

- The rest filter cap (cap_cmim, 81.5 um), drawn as two MIMs of 81.5 by 40.75
  um, because the kit's deck allows 5625 um2 a MIM (MIM.g). One TopMetal1 sheet
  covers both top plates, and a TopMetal1 strip on the axis joins the two sides
  to the rest line. The bottom plates join across the axis and drop onto the
  outer vss line. It lies above C1 and C2, beyond their guard rings, so no RF
  node runs beside it.
- C1 and C2 (cap_rfcmim, 23 um), their guard rings touching. The emitters reach
  C1's bottom plate on Metal5 and C2's top plate through TopVia1 beside it; the
  base reaches C1's top plate on TopMetal1.
- The HBT row: twelve of the kit's npn13G2 cells from sg13g2_pr.gds, 5.8 um
  apart, neighbours sharing their substrate rings. Collectors go up onto the
  Metal1 vcc bus, bases down onto a Metal1 line with six via towers to a
  TopMetal1 strip, emitters onto Metal2 to Metal5 over the emitter windows.
- Cc (cap_rfcmim, 63.2 um). Its top plate rises on TopMetal1 straight into the
  base strip; Metal5 strips take its bottom plate down into the bank.
- The bank, under Cc: the main varactor over Cf nearest the axis, then band1
  (switch, varactor and n-well tap over its cap) and band0, packed outward from
  Cf, so the cp bridge ends about 20 um nearer the axis than before. Each
  varactor has an n-well of its own, tapped to its source and drain (x, or the
  band node). The band switches' gates rise to the band lines along the bank's
  top; their x sides go up to Cc's bottom plate, their band node sides down to
  the band cap. A TopMetal1 bridge at the caps' mid height joins the three top
  plates (cp), and TopMetal1 as wide as Cf's top plate takes cp to the bottom
  edge.
- A strip under the caps: the rest divider, the pull-ups (rhigh, 7.33 um), and
  the substrate strip. Each pull-up lies under its band cap, and its band end
  rises about 10 um on Metal5 straight into the cap's bottom plate; the rest
  lines, which carry no RF, run out from the axis, on Metal1 past the rest
  switches' drains and on Metal2 over Cf's vss link.

The base resistors and the varactor bias resistors stand in the gap between the
two Cc. The emitter bleeds (rppd, 60 um) run down the outer edges, and a Metal1
line there joins the guard rings of C2 and Cc and the filter's bottom plates to
the substrate strip. The rest switches (4 um, one finger) share an n-well on the
axis above the strip; the rest node goes up the axis on a Metal4 line, clear of
vdd's Metal3, to the filter.

Each side's two Nx 6 devices are drawn as twelve kit cells (Nx 1) with their
bases, collectors and emitters joined. signoff's LVS matches them to the
schematic's two devices; its extracted netlist holds the twelve Nx 1 devices a
side. The schematic's two 81.5 um filter caps match the four drawn MIMs in the
same way (parallel caps merged). ``design/clapp_core.sp`` is unchanged.

Results
-------

``signoff run -j 2 signoff/core.toml`` on commit e5f98ec, this drawing:

.. list-table::
   :header-rows: 1

   * - Check
     - clapp_core
   * - drc
     - 0 errors
   * - lvs
     - match, 42 devices and 13 ports
   * - pex
     - 617.6 fF of wiring (clapp_core.wiring_fF)
   * - tank_q_extracted
     - no value: the bench also takes the extracted tail_dac, whose layout
       failed LVS in this run (its ports band0 and band1 have no label), so
       the row did not run

The same run on commit b32f927, with the rest divider's bottom resistor at 44 um
(rest level 0.6 of vdd, design notes): DRC 0 errors, LVS match (42 devices and 13
ports), 615.8 fF of wiring, tank_q_extracted 8.17 at fast_hot, highest edge
(missed). The cell keeps its size. The node loads below were not rerun.

Extracted wiring capacitance of each RF node, one side (fF; sums of the C
elements on each node of ``build/extracted/clapp_core.spice`` from ``signoff
extract signoff/core.toml clapp_core``; the n side is within 0.1 fF):

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - Largest parts
     - Total, commit 7af3ced
   * - cp
     - 41.9
     - vss 17.7, xp 11.8, db1_p 7.8, db0_p 3.7
     - 44.0
   * - xp
     - 95.1
     - vss 45.0, db1_p 17.3, cp 11.8, db0_p 8.5
     - 95.7
   * - bp
     - 62.5
     - vss 26.8, emp 25.9, xp 8.1, vcc 1.0, rest 0.5
     - 62.4
   * - emp
     - 65.6
     - vss 30.2, bp 25.9, vcc 9.0, rest 0.5
     - 65.7
   * - db0_p
     - 17.2
     - xp 8.5, vss 3.9, cp 3.7
     - 17.6
   * - db1_p
     - 31.4
     - xp 17.3, cp 7.8, vss 4.3
     - 34.1

cp's load to vss fell from 20.1 to 17.7 fF a side with the shorter bridge. Two
trials, not kept, moved it little: a cp drop to the bottom edge 1.8 um wide
instead of Cf's plate width took 0.5 fF off, a bridge 1.8 um high instead of
3.6 um none. The rest node, an AC ground through 20 pF, takes 0.5 fF from each
base and emitter, most likely from the rest line on the axis (not separated
further).

Earlier drawing
~~~~~~~~~~~~~~~

Commit 7af3ced (one Nx 12 HBT a side, pull-ups of 200 kOhm, 1 um rest switches,
no rest filter): DRC 0 errors, LVS match, 615 fF of extracted wiring
capacitance. The figures of this part were not rerun on the present drawing.
The tank row (``bench/tank.sp`` on the extracted core and the extracted DAC)
misses Q 10, at every corner, at both band edges. The schematic misses it too at
the lowest edge (``signoff sim signoff/core.toml tank --corner
tt,slow_cold,fast_hot --schematic``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest edge (GHz, Q)
     - Lowest edge (GHz, Q)
     - Highest, schematic
     - Lowest, schematic
   * - tt
     - 5.267, 9.32
     - 4.323, 8.90
     - 5.615, 11.10
     - 4.462, 9.26
   * - slow_cold
     - 5.188, 9.13
     - 4.260, 8.70
     - 5.518, 10.84
     - 4.396, 9.04
   * - fast_hot
     - 5.354, 9.56
     - 4.395, 9.04
     - 5.721, 11.41
     - 4.538, 9.39

The highest edge is vtune 0.1 V in band 00, the lowest vtune 1.1 V in band 11.
The extraction lowers the highest edge by 6.2% and the lowest by 3.1% at tt.

What each part costs, at tt: a copy of the tt deck with one group of the
extracted wiring capacitors removed, or with a resistor added, run in
ngspice outside the benches (not a sign-off bench). All wiring removed gives 5.694 and 4.579 GHz,
Q 11.14 and 9.29.

.. list-table::
   :header-rows: 1

   * - Change
     - Highest edge (GHz, Q)
     - Lowest edge (GHz, Q)
   * - none
     - 5.267, 9.32
     - 4.323, 8.90
   * - cp to vss removed (20.1 fF a side)
     - 5.423, 10.29
     - 4.404, 8.96
   * - everything on xp removed
     - 5.389, 8.97
     - 4.392, 9.01
   * - everything on the band nodes removed
     - 5.388, 9.12
     - 4.348, 8.89
   * - bp to vss removed
     - 5.286, 9.65
     - 4.351, 8.98
   * - 0.5 Ohm in series with the main varactor's gates
     - 5.266, 9.21
     - 4.323, 8.85
   * - 2 Ohm in series with the main varactor's gates
     - 5.264, 8.97
     - 4.321, 8.71

cp's load to vss costs most, about 8 MHz a fF at the highest edge. By Magic's
coefficients for TopMetal1 (5.65 aF/um2, 37.4 aF/um), its area and edges give up
to 14 fF of it: the three cap plates and the bridge. The band switches'
interleaved Metal1 columns give about 10 fF of xp to db1_p. By the Metal5
coefficient (7.14 aF/um2), about 30 fF of xp's load to vss is the area of Cc's
bottom plate, which the cap_rfcmim model may already hold in its own
bottom-plate capacitance (Cox, 37 fF for Cc); this was not checked further.
``bench/tank.sp`` still adds the 10 fF wire estimate of
``design/clapp_core_wires.sp`` on each x node of the extracted core.

The extraction holds no resistance (parasitics = "c"), so the Q row does not see
the routes' resistance, though the tank's Q does: Magic puts a Via1 to Via4 cut
at 9 Ohm and a gate contact at 15 Ohm. The draft of commit f2b10e8 had slim via
towers on the varactor gates (two cuts a level, about 10 Ohm a side by those
figures) and gave Q 9.54 at the highest edge at tt; 10 Ohm in series with its
main varactor's gates, in a copy of its deck, gave 7.68. So the varactor gates,
the x straps and the band node straps keep stacks as wide as their devices, the
varactors' gates have two rows of contacts, and Cf reaches Cc on a 5 um Metal5
link; the base line, which carries only base current, has narrow towers.

``make layout`` writes ``build/gds/clapp_core.gds`` (under a second), and
``$PYTHON_EXE layout/picture.py clapp_core doc/plots/clapp_core_layout.png 1000``
the picture above. ``signoff extract signoff/core.toml
clapp_core`` takes about 3 s.
