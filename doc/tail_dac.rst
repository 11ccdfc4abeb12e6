Tail DAC
========

The tail DAC sinks the core's tail current from the two emitters, emp and emn. It
is built from 92 identical NMOS units (w 3.41 um, l 0.5 um), each mirroring vbn
into 64 uA. A leg is a number of units on each emitter: the fixed base leg has 15
a side and bits 0 to 4 have 1, 2, 4, 8 and 16. Every unit's gate stays on vbn and
the unit is switched in its source by an NMOS to vss, driven from the 1.2 V logic
through a NAND (code and enable) and an inverter. Two units of one half-leg share
one switch segment of 1.5 times the unit's width; the odd unit of the base leg and
bit 0's unit have their own, of 0.75 times. The layout joins the sources of all of
a half-leg's units, so its units are one device and its segments one switch: the
schematic has one current device (m copies of the unit), one switch (ng segments)
and one charge dummy a half-leg, 66 devices with the logic. Each bit's charge
dummy (0.4 of its units' width, gate on vbn, source and drain on the switch gate)
gives back the channel charge that the leg takes from vbn as it turns on.

The current device is m copies of the unit and not one device of ng fingers,
because the kit's model gives 15 fingers about 10 fF less drain capacitance than
15 separate units (an .ac at the drain at 0.8 V and 1 GHz, beside the old
netlist: 35.6 against 45.2 fF). With ng the DAC loads each emitter with 108 fF
instead of the drawn units' 133 fF (base leg and bit 4 on, 5.6 GHz), and the top
bench gave 5% more swing.

The unit's width, the unit counts and the switch and dummy ratios head
``layout/draw.py`` and are the parameter ``unit`` and the instance counts of
``design/tail_dac.sp``. A rescale of the tail current (up to 1.5 times is
foreseen) is one edit of the width in each file.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - emp, emn
     - tail current of each side, from the HBT emitters
   * - vbn
     - mirror gate, from the bias block's filtered master (20 uA in 1 um by 0.5 um)
   * - code0 to code4
     - tail code from the calibration logic, vdd CMOS
   * - enable
     - base leg on, and the gate of the code inputs
   * - vdd, vss
     - logic supply and ground

Layout
------

.. image:: plots/tail_dac_layout.png

The units sit in two rows at a 1.5 um pitch, their switches under them and the
switch-gate lines between the rows. Over the units of each row runs a Metal2
source line for each half-leg of more than one pair (base, bits 4, 3 and 2), with
a via onto each of its pairs' source straps, and a Metal3 strap beside the centre
joins the half-leg's lines of the two rows: emp's straps left of the centre, emn's
mirrored to the right. Pairs go in quads: the pair places i and
21 - i of both rows hold two pairs a side of one bit on a checkerboard, so each
bit's emp and emn half-legs share one centroid and every bit is centred on the
array. The base leg's last pair and bit 1's pair share the centre quad, and the
two odd units sit in the middle. The two units of a pair face drain to drain, so
every pair holds one unit of each orientation. A dummy unit on vss closes each row end, and a substrate ring surrounds the
array. The emitter lines run above and below the rows with a vss line between
them, and each emitter net has the same length of line and strap. The logic and
the bits' charge dummies sit to the right. ``make layout`` writes
``build/gds/tail_dac.gds`` and ``python3 layout/picture.py tail_dac PNG`` the
picture.

Results
-------

``signoff run signoff/core.toml`` passes DRC and LVS and simulates
``bench/tail_dac.sp`` on the extracted netlist: the tail current at each of the
32 codes with both emitters held at 0.4 V, the lowest level they reach at
slow_cold. The step between adjacent codes is given in LSB of the mean step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - base leg, code 0 (mA)
     - 1.913
     - 1.961
     - 1.865
   * - full scale, code 31 (mA)
     - 5.868
     - 6.014
     - 5.721
   * - mean step (uA)
     - 127.6
     - 130.8
     - 124.4
   * - smallest step (LSB)
     - 0.994
     - 0.991
     - 0.996

With ten fixed-seed mismatch samples at tt the smallest step is 0.80 LSB, the
largest step error 0.20 LSB and the largest emp to emn difference 0.64%. The
drawn cell is 108.8 by 37.1 um (4034 um2). Extraction gives each emitter 61 fF of
wiring, 6 fF of it to the other emitter, and vbn 98 fF; the source lines add 3 fF
to each emitter and 10 fF to vbn. A half-leg's source node has 22 fF (bit 2) to
74 fF (bit 4); emp's and emn's differ by up to 7 fF (base leg, bit 3), as their
lines are of unequal length. The bench takes 0.5 s of
CPU in ngspice at tt.

Tail current at each code, tt, in mA (schematic and extracted):

====  ===========  =========
code  schematic    extracted
====  ===========  =========
0     1.913        1.913
1     2.039        2.040
2     2.168        2.168
3     2.295        2.295
4     2.423        2.424
5     2.550        2.550
6     2.678        2.679
7     2.805        2.806
8     2.933        2.934
9     3.060        3.061
10    3.188        3.189
11    3.315        3.316
12    3.444        3.444
13    3.570        3.571
14    3.699        3.699
15    3.826        3.826
16    3.954        3.955
17    4.081        4.081
18    4.209        4.210
19    4.336        4.337
20    4.464        4.465
21    4.591        4.592
22    4.719        4.720
23    4.846        4.847
24    4.974        4.975
25    5.101        5.102
26    5.230        5.231
27    5.356        5.357
28    5.485        5.486
29    5.612        5.613
30    5.740        5.741
31    5.867        5.868
====  ===========  =========

In the whole circuit
--------------------

While ``signoff/forgeclapp.toml`` gave tail_dac its layout, every bench there
simulated the extracted DAC. Against the schematic with estimated wires (commit
337164b), the extracted DAC at tt (``signoff sim signoff/forgeclapp.toml top
--corner tt``, commit 479040c) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 337164b
     - Extracted DAC
   * - t90_ns
     - 20.29
     - 22.10
   * - swing_vppd
     - 0.664
     - 0.618
   * - lo_vppd
     - 0.438
     - 0.437
   * - f_ghz
     - 5.627
     - 5.621
   * - vbn_dip_mv
     - 9.0
     - 9.7

The extra load on the emitters (58 fF of wiring a side against the 15 fF
estimate) costs 7% of swing at the first code, which calibration makes up, and
1.8 ns of start-up. At slow_cold, t90 is 25.2 ns (top bench, commit 97d39b6,
same layout), as with the schematic. One calibration run at tt without mismatch
(``signoff sim signoff/forgeclapp.toml cal --corner tt --samples 0``) ended at
0.785 and 0.795 Vppd in 20.3 and 21.5 cycles, at codes 9 and 22.

The whole-circuit benches now simulate the schematic DAC. With every half-leg's
sources joined in the layout, that schematic has 66 devices, one current device,
one switch and one charge dummy a half-leg and the logic, where the schematic of
units in pairs had 182. At tt the top bench gave t90 19.6 ns and lo_vppd 0.439
in 57 s of CPU, signoff and ngspice together (``signoff sim
signoff/forgeclapp.toml top --corner tt``), against 20.1 ns, 0.439 and 98 s with
the pairs; the tail currents of the tail_dac bench moved by less than 0.03%
(schematic) and 0.002% (extracted).
