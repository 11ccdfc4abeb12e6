Clapp core
==========

The core is the balanced Clapp oscillator without its coil: the HBT pair
(npn13G2, Nx 12 each), the feedback caps C1 (base to emitter) and C2 (emitter to
ground), the emitter bleeds, the base bias resistors, the 6 pF coupling caps Cc
from each base to its x node, and on each x node the series branch to the coil
end: Cf and the main varactor, and the two band steps (a cap, a varactor and an
NMOS switch to x each). The rest network (two PMOS rest switches, the rest
divider and four rhigh pull-ups) holds an open band node at 0.8 V. The coil stays
a model outside the cell (``design/coil.sp``); cp and cn are ports at the cell's
bottom edge.

``layout/draw.py`` reads every device size from ``design/clapp_core.sp``, so a
size change is an edit of the netlist alone. Positions follow the sizes, and a
few asserts stop the script where a grown device would collide. Three trial
netlists drew clean in DRC and matched in LVS (``signoff extract``), and were
then taken back: Cc of 58 um with band1's switch and varactor a finger larger;
Nx 10 with C1 and C2 of 25 um, Cf of 12 um and cb1 of 15 um; a main varactor of
16 fingers. After a size change, run ``make layout`` and DRC again.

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
The shared parts (rest switches, rest divider, the joins of vbias, vvar, band0,
band1, vcc and vss) sit on the axis. The cell is 163.0 by 157.2 um (25614 um2).

From top to bottom, each half holds:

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
  (switch, varactor and n-well tap over its cap) and band0 outermost. Each
  varactor has an n-well of its own, tapped to its source and drain (x, or the
  band node). The band switches' gates rise to the band lines along the bank's
  top; their x sides go up to Cc's bottom plate, their band node sides down to
  the band cap. A TopMetal1 bridge at the caps' mid height joins the three top
  plates (cp), and TopMetal1 as wide as Cf's top plate takes cp to the bottom
  edge.
- A strip under the caps: the pull-ups (rhigh, 73.3 um) lying from the rest
  lines at the axis to the band nodes at the outer end, the rest divider, and
  the substrate strip.

The base resistors and the varactor bias resistors stand in the gap between the
two Cc. The emitter bleeds (rppd, 60 um) run down the outer edges, and a Metal1
line there joins the guard rings of C2 and Cc to the substrate strip.

npn13G2 with Nx 12 is drawn as twelve kit cells (Nx 1) with their bases,
collectors and emitters joined. signoff's LVS matches them to the schematic's
one device, and its extracted netlist simulates them as one npn13G2 with Nx 12,
so ``design/clapp_core.sp`` is unchanged.

Results
-------

``signoff run signoff/core.toml`` (commit 7af3ced, the layout of this page):
DRC 0 errors, LVS match, 615 fF of extracted wiring capacitance
(clapp_core.wiring_fF). The tank row (``bench/tank.sp`` on the extracted core
and the extracted DAC) misses Q 10, at every corner, at both band edges. The
schematic misses it too at the lowest edge (``signoff sim signoff/core.toml tank
--corner tt,slow_cold,fast_hot --schematic``):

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

Extracted wiring capacitance of each RF node, one side (fF, from
``build/signoff/core/netlists/clapp_core.spice``):

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - Largest parts
   * - bp
     - 62.4
     - vss 27.3, emp 25.9, xp 8.1
   * - emp
     - 65.7
     - vss 30.8, bp 25.9, vcc 9.0
   * - xp
     - 95.7
     - vss 46.3, db1_p 16.7, cp 11.7, db0_p 8.5, bp 8.1
   * - cp
     - 44.0
     - vss 20.1, xp 11.7, db1_p 7.9, db0_p 3.6
   * - db0_p
     - 17.6
     - xp 8.5, vss 4.1, cp 3.6
   * - db1_p
     - 34.1
     - xp 16.7, cp 7.9, vss 7.4

What each part costs, at tt: a copy of the tt deck with one group of the
extracted wiring capacitors removed, or with a resistor added, run by hand in
ngspice (not a sign-off bench). All wiring removed gives 5.694 and 4.579 GHz,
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
``python3 layout/picture.py`` the picture. ``signoff extract signoff/core.toml
clapp_core`` takes about 3 s.
