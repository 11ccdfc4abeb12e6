Tail DAC
========

The tail DAC sinks the core's tail current from the two emitters, emp and emn. It
is built from 100 identical NMOS units (w 3.45 um, l 0.5 um), each mirroring vbn
into 65 uA. A leg is a number of units on each emitter: the fixed base leg has 17
a side, the band leg 2 and bits 0 to 4 have 1, 2, 4, 8 and 16. Every unit's gate
stays on vbn and the unit is switched in its source by an NMOS to vss, driven from
the 1.2 V logic: a bit through a NAND (code and enable) and an inverter, the band
leg through a NOR of band0 and band1 (top_band), a NAND with enable and an
inverter, so that it is on in band 00 alone. Two units of one half-leg share one
switch segment of 1.5 times the unit's width; the odd unit of the base leg and
bit 0's unit have their own, of 0.75 times. The layout joins the sources of all of
a half-leg's units, so its units are one device and its segments one switch: the
schematic has one current device (m copies of the unit), one switch (ng segments)
and one charge dummy a half-leg, 82 devices with the logic. Each leg's charge
dummy (0.4 of its units' width, gate on vbn, source and drain on the switch gate)
gives back the channel charge that the leg takes from vbn as it turns on.

The current device is m copies of the unit and not one device of ng fingers,
because the kit's model gives 15 fingers about 10 fF less drain capacitance than
15 separate units (an .ac at the drain at 0.8 V and 1 GHz, beside the old
netlist: 35.6 against 45.2 fF). On the earlier 92-unit DAC, ng loaded each emitter
with 108 fF instead of the drawn units' 133 fF (base leg and bit 4 on, 5.6 GHz),
and the top bench gave 5% more swing.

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
     - base leg on, and the gate of the code and band inputs
   * - band0, band1
     - tank band from the calibration logic, vdd CMOS; band 00 turns the band leg on
   * - vdd, vss
     - logic supply and ground

Layout
------

.. image:: plots/tail_dac_layout.png

The units sit in two rows at a 1.5 um pitch, their switches under them and the
switch-gate lines between the rows. Over the units of each row runs a Metal2
source line for each half-leg of more than one pair (base, bits 4, 3 and 2),
with a via onto each of its pairs' source straps, and a Metal3 strap beside the
centre joins the half-leg's lines of the two rows: emp's straps left of the
centre, emn's mirrored to the right. Eight lines a row do not fit over a 3.45 um
unit, so the unit's gate contact and the vbn line sit 1.3 um above the unit
(0.4 um before), and the top two lines reach the sources through Metal1 columns
above the unit. Those two are the base leg's, next to vbn, as they switch only
with enable. Pairs go in quads: the pair places i and 23 - i of both rows hold two
pairs a side of one leg on a checkerboard, so the emp and emn half-legs of base
(all but its centre unit), bits 4, 3 and 2 share one centroid and every leg is
centred on the array. The band leg's one pair and bit 1's pair share the centre
quad, and the two odd units (base and bit 0) sit in the middle; those halves are
mirrored about the centre instead, 1.2 um apart for the band leg and 6 um for
bit 1. The two units of a pair face drain to drain, so every pair holds one unit
of each orientation. A dummy unit on vss closes each row end, and a substrate
ring surrounds the array; its lower side runs on under the charge dummies to the
logic's last tap, so that no NMOS lies more than 20 um from a substrate tie
(LU.b). The emitter lines run above and below the rows with a
vss line between them, and each emitter net has the same length of line and
strap. The logic and the legs' charge dummies sit to the right: the five bit
gates, then the band leg's NOR, NAND and inverter; band0 and band1 come in on
Metal3 above the NOR, as the codes do above their NANDs. ``make layout`` writes
``build/gds/tail_dac.gds`` and ``python3 layout/picture.py tail_dac PNG`` the
picture.

Results
-------

``signoff run signoff/core.toml`` on commit 0bcd587 ended ``SIGNOFF PASS``: DRC
clean, LVS 82 devices and 13 ports matched, the planted fault (bit 2's emp source
strap left off) caught by LVS, and ``bench/tail_dac.sp`` simulated on the
extracted netlist: the tail current at each of the 32 codes with both emitters
held at 0.4 V, the lowest level they reach at slow_cold, and band0 and band1 low
(band 00), so code 0 is the base and band legs. The step between adjacent codes
is given in LSB of the mean step.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - slow_cold
     - fast_hot
   * - base and band legs, code 0 (mA)
     - 3.490
     - 3.579
     - 3.402
   * - full scale, code 31 (mA)
     - 7.498
     - 7.689
     - 7.307
   * - mean step (uA)
     - 129.3
     - 132.6
     - 126.0
   * - smallest step (LSB)
     - 0.994
     - 0.991
     - 0.996

With ten fixed-seed mismatch samples at tt the smallest step is 0.84 LSB
(sample 8), the largest step error 0.16 LSB and the largest emp to emn
difference 0.44%. The drawn cell is 132.6 by 39.6 um (5255 um2). Extraction
gives 783 fF of wiring in all; each emitter has 80 fF, 8 fF of it to the other
emitter and 18 fF to the half-legs' source nodes (9.5 fF to the bits'), and vbn
153 fF, 46 fF of it to the source nodes (9.6 fF to the bits', the rest to the
base leg's lines beside it). A half-leg's source node has 22 fF (bit 2) to
79 fF (base, emp); emp's and emn's differ by up to 9 fF (base leg), as their
lines are of unequal length. The bench at tt takes 5.4 s of CPU, extraction and
ngspice together (``signoff sim signoff/core.toml tail_dac --corner tt
--samples 0``).

Tail current at each code, tt, in mA: schematic from ``signoff sim
signoff/core.toml tail_dac --schematic --corner tt --samples 0``, extracted from
the sign-off run above, both on commit 0bcd587.

====  ===========  =========
code  schematic    extracted
====  ===========  =========
0     3.489        3.490
1     3.618        3.619
2     3.748        3.749
3     3.877        3.877
4     4.007        4.007
5     4.135        4.136
6     4.265        4.266
7     4.394        4.394
8     4.524        4.525
9     4.652        4.653
10    4.782        4.783
11    4.911        4.912
12    5.041        5.042
13    5.169        5.170
14    5.299        5.300
15    5.428        5.429
16    5.558        5.559
17    5.686        5.687
18    5.816        5.817
19    5.945        5.946
20    6.075        6.076
21    6.204        6.205
22    6.334        6.335
23    6.462        6.463
24    6.592        6.593
25    6.721        6.722
26    6.851        6.852
27    6.979        6.980
28    7.109        7.110
29    7.238        7.239
30    7.368        7.369
31    7.496        7.497
====  ===========  =========

In the whole circuit
--------------------

The figures of this section are of the earlier 92-unit DAC (15-unit base leg, no
band leg, unit 3.41 um); they were not rerun for the present one. While
``signoff/forgeclapp.toml`` gave tail_dac its layout, every bench there simulated
the extracted DAC. Against the schematic with estimated wires (commit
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
