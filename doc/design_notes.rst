Design notes
============

These notes keep what failed on the way to the first complete circuit, why, and
what fixed it, together with the checks that the design review asked for. Every
figure names the run that made it. "Schematic" means the hand-written netlists
with estimated wire loads, simulated by ``signoff sim`` unless stated otherwise.

The core as built
-----------------

Each side of the balanced Clapp core is an npn13G2 (Nx 12) with 0.8 pF from base
to emitter (C1) and 0.8 pF from emitter to ground (C2), both cap_rfcmim. The series
branch between the bases runs through a 6 pF coupling cap (cap_rfcmim), the
varactor with a fixed 0.16 pF and the band steps in parallel, and the coil. The
coil model is 4.71 nH differential (halves of 1.57 nH with k = 0.5) with a Q of 15
at 5 GHz.

The varactor is an sg13_lv PMOS (65 um by 0.5 um a side) with its gate on the coil
end (DC vtune) and its body, source and drain on x, which sits at vvar (0.15 V)
through 2 kOhm of rppd. The well therefore never sees the coil end's swing, and x
swings about 0.27 V either way at 1.0 Vppd. vtune from 0.1 to 1.1 V moves the gate
from depletion into accumulation, so the frequency falls as vtune rises. Each band
step is a fixed cap_cmim and a varactor switched together (band0: 0.13 pF and
15 um, band1: 0.27 pF and 40 um) by NMOS switches at x, so every band keeps about
the same vtune range. An open band node rests at 0.72 V (0.6 of vdd) through 20
kOhm of rhigh from a rest node decoupled by 20 pF, fed through a PMOS that the band
bit opens, so a closed switch puts no current into vvar's 250 kOhm filter. The benches add the
kit's ddnwpsub diode on every varactor well, 20 fF on each coil end and 10 fF on
each x, base and emitter.

The tail DAC has a base leg (2.2 mA), a band leg (1.29 mA) that is on in band 00
alone, and five binary legs with a 129 uA LSB. The search's first code (10000)
gives 5.56 mA in band 00 and 4.27 mA in the other bands at typical.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - clapp_core and tail_dac have a vdd port.
     - The open band nodes' rest level and its PMOS switches, and the DAC's
       code-and-enable gates, run from the 1.2 V supply.
   * - tail_dac has band0 and band1 ports and a band leg.
     - Band 00 needs about 1.5 times the tail current of the other bands (see the
       design review, band leg).
   * - bias has an enable output.
     - Its inverter pair on vdd buffers en for the tail and the buffer.
   * - The frequency falls as vtune rises.
     - The PMOS varactor's gate is on the coil end and its well on x, near ground,
       so a higher vtune moves it into accumulation.
   * - Each tail half-leg has a charge dummy.
     - See the vbn dip below.
   * - The comparator filters its inputs.
     - See the calibration offset below.
   * - bias_ok waits for vbn to settle, not only for the reference.
     - A late reference must not start the search on a starved tail.
   * - The peak detector has two replica outputs, rep_upper and rep_lower, and
       two comparators compare det with them; cal_sar has cmp_upper and cmp_lower.
     - After cal_done the logic tracks the swing as vtune moves, and tracking needs
       a dead band (design review, V6 and W1).
   * - en low resets cal_sar, and a rise of cal_en starts a fresh search.
     - The logic had no defined start, and a late cal_en used a stale code (design
       review, V7 and V8).

Late reference
--------------

The 40-cycle calibration assumes that iref is present before en, as the plan
says. When iref comes later, the search waits for bias_ok and then 96 more cycles,
so it ends about 4.6 us after a reference that arrives 100 ns after en (``make
cal-late`` at tt with the bias block of commit 276cb0c: bias_ok at 2356 ns, cal_done
at 4690 ns, 116.7 cycles later, code 20, 0.783 Vppd, vbn 544.8 mV at cal_done). That
run is a make target outside CI, because it takes about 63 minutes of CPU. Its
``vbn_final_mv`` figure did not print in that run, because the measure sat at the
end time; the deck now runs to 5.2 us and measures at 5.19 us.

On the repaired tank, ``make cal-late`` ran on commit a8a6e81, which gives the deck
the kit's diode library: since commit e13be77 the well diodes of cal_circuit.sp had
stopped the target on an unknown ddnwpsub. It exited 0 after 3710 s of CPU (3700 s
user, 10 s system, one ngspice beside other simulations):

.. list-table::
   :header-rows: 1

   * - Figure
     - Repaired tank, commit a8a6e81
     - Landed tank, bias of commit 276cb0c
   * - bias_ok_ns
     - 2390.76
     - 2356
   * - done_ns
     - 4730.23
     - 4690
   * - done_after_bias_ns
     - 2339.46
     -
   * - cycles (after bias_ok)
     - 116.97
     - 116.7
   * - final_code
     - 17
     - 20
   * - swing_vppd
     - 0.753
     - 0.783
   * - early_done
     - 0
     -
   * - vbn_at_done_mv
     - 544.90
     - 544.8
   * - vbn_final_mv
     - 545.62
     - not printed

The swing is inside the 0.64 to 0.96 Vppd of cal_swing, and cal_done did not rise
before bias_ok. The 117 cycles are the 96-cycle wait after a late bias_ok and about
21 of search, as designed; the 40 cycles of cal_cycles count from enable with the
reference present. vbn at cal_done is 0.72 mV below its value at 5.19 us.

Failures and fixes
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - First core (C1 = C2 = 3 pF, Nx 4) did not oscillate.
     - A half-circuit .ac at 3 mA gave only -5.8 Ohm at the base at 5 GHz: the
       HBT's base resistance (about 29 Ohm at Nx 4) eats most of
       -gm/(w^2 C1 C2).
     - Nx 8 and smaller C1 and C2.
   * - With the band caps shunted from x to ground, band 11 did not oscillate.
     - A shunt capacitance at x, across the inductive series branch, multiplies
       the branch loss by (Zx/Xbranch)^2, about 2.5 here.
     - Band caps in parallel with the varactor, as the plan says, switched at x.
   * - An NMOS inversion varactor (source and drain on x, body on vss) made a
       parallel resonance near 6.5 GHz and raised the loss.
     - In depletion its gate couples to the substrate, a shunt from the coil end
       to ground.
     - PMOS varactor with body, source and drain on the coil end.
   * - Band 00 alone tuned from 3.9 to 5.4 GHz.
     - The varactor (200 um) was large against the fixed capacitance, and its
       C-V ratio is about 3.
     - 50 um varactor with a fixed 0.3 pF in parallel, 0.19 and 0.38 pF band caps.
   * - vbn fell by 22 mV at enable and t90 at typical was 41 ns (top, tt).
     - Turning a leg on forms its channel, whose charge comes from vbn, and only
       the 25 kOhm filter restores it (about 750 ns).
     - A charge dummy on each half-leg, 0.4 of its width, with its source and drain
       on the leg's switch gate: vbn now stays within about 4 mV (core bench with
       pin-driven code, 40 ns). Shorter legs (l = 0.3 um) were tried first and cut
       the current by 40%, from narrow-width and short-channel threshold shifts.
   * - At slow_cold the swing was 0.25 Vppd 45 ns after enable (top, slow_cold).
     - The small-signal start-up gain (negative resistance over tank loss) at the
       highest band edge was only 1.4.
     - C1 = C2 = 1.35 pF and Lodd 2.3 nH: gain 2.2 to 3.1 over the bands, t90
       15.5 ns at slow_cold and 11.5 ns at tt (top).
   * - Calibration at typical ended 10 to 19% above 0.8 Vppd (cal, tt, three
       samples: 0.88 to 0.95 Vppd), although the detector's threshold was
       0.824 Vppd in its block bench.
     - The comparator read low whenever det - rep was below about 40 mV (cal at tt,
       det and rep read from the run's saved waveforms). Its clock kickback lands on det, a 1.5 pF hold, and on
       rep, a bare emitter that only a 40 uA sink pulls down, so rep jumped far more
       than det at each decision. The block bench fed both inputs through equal
       5 kOhm, which hid this.
     - A 2 kOhm and 1 pF filter on each comparator input, inside the comparator.
   * - With the input filter in place, the comparator bench failed at slow_cold
       (41.7 ns, one wrong decision; ``signoff sim ... comparator --corner
       slow_cold``).
     - The bench flipped its 1 mV 5 ns before each decision through 5 kOhm, so the
       filter had not settled and the input was near zero. The circuit itself gives
       det and rep 40 ns.
     - The bench flips the sign as each reset phase starts, through 1 kOhm: 1.39 ns
       at slow_cold, 0.91 ns at tt and 0.68 ns at fast_hot, no wrong decision.
   * - The calibrated code at the lowest band edge was 1 or 2 (cal, tt).
     - The base leg (3.24 mA) was close to the least current that calibration asks
       for, so a corner or a correct comparator would pin the code at 00000.
     - Base leg 2.0 mA and LSB 0.13 mA (full scale 6.0 mA). The first code then gives
       4.1 mA, and t90 at slow_cold went from 15.5 to 25.2 ns (top, slow_cold).
   * - The tank Q at the lowest band edge was 9.82 at slow_cold, against the 10
       that the phase noise plan assumes (whole ``signoff run``, tank bench).
     - At 4.3 GHz the coil alone has a Q of 13, and the rest of the tank (with an
       ideal coil, Q 56) leaves little room.
     - Base bias resistors of 8 kOhm instead of 4 and varactor bias resistors of
       6.5 kOhm instead of 5: 10.08 at slow_cold and 13.05 at the top edge (tank
       bench at each corner). Band switches 1.2 times wider also lifted the low edge,
       but t90 at typical went from 20.4 to 27.3 ns (top, tt), so they were not
       kept. A 10 kOhm varactor bias would double that resistor's noise on the
       varactor.
   * - With the reference arriving 100 ns after en, the search waited for bias_ok
       but ended at code 25 against 19 to 20 normally, and the swing, 0.81 Vppd at
       cal_done, grew to 0.92 Vppd by 4 us as vbn settled (``make cal-late``, tt,
       no mismatch).
     - bias_ok rose with vbn 4.4% low (519.5 mV against 543.4 mV), because the
       18 uA against 20 uA comparison is loose, and vbn's filter settles with a time
       constant near 0.8 us.
     - cal_sar waits 96 cycles after a late bias_ok. Its bias synchroniser stores
       bias_ok inverted, so that all-zero registers, as a simulation from a settled
       operating point starts, mean a settled bias and cost no wait. ``make
       cal-late`` on commit 6529924: bias_ok at 2034 ns, cal_done at 4370 ns
       (117 cycles after bias_ok), code 20, swing 0.779 Vppd, vbn 0.7 mV below its
       final value at cal_done. The normal cal rows are unchanged (``.ci/run``).
   * - A NOR latch straight on the StrongARM nodes made a wrong first decision at
       ff, 85 C, 1.14 V, 0.25 V common mode.
     - The NOR gates load the two latch nodes unequally with their stored state.
     - Buffer inverters, then a NAND latch.
   * - The first LO buffer drove VCE down to 0.22 V.
     - Too much tail current and load drop against bases 50 mV below vcc.
     - 48 um tail (1.16 mA) and 420 Ohm loads.
   * - The first detector threshold was 0.92 Vppd and its bleed took 9% of the sink
       at ff, 85 C.
     - The coupling attenuation and the followers' pulsed VBE were left out, and
       the rhigh bleed was too short.
     - Taps at 5/41 and 32/41 of vcc and a 970 kOhm bleed.
   * - d_cosim holds its outputs at 0 through the operating point, two instances
       in one deck crash ngspice, and a second transient in one session starts
       from the first one's last outputs.
     - The Verilator library keeps its output state in one shared array.
     - One logic instance a deck and one transient a deck, except the tune bench,
       whose code_in4 rises in every run so that the code is sent again.
   * - bias_ok never rose in 1 of 300 mismatch samples at tt.
     - The 20 uA against 18 uA comparison used 0.5 um2 devices: sigma over mean
       of the margin 0.31 (bias bench, 30 samples, tt).
     - 8 um long matched devices at a 0.925 ratio: mean over sigma 13.0, 14.5 and
       11.1 at tt, slow_cold and fast_hot over 200 samples (``make
       bias-mismatch``, commit 276cb0c).
   * - The first long-device bias_ok rose with no reference.
     - The reference source's 1 MOhm still gives 1 uA, and the long devices carry
       12 to 16% of their normal current in the same ratio, which beat the
       0.55 uA pull-up.
     - A reference-present detector (a third of the fast branch against a fixed
       1.3 uA) ANDed into bias_ok.
   * - The first long-device bias_ok rose with vbn 10% low.
     - A 30 uA branch into an 8u/4u PMOS load pushed the fast NMOS close to
       triode.
     - 10 uA branches and 12u/4u PMOS loads: bias_ok now rises with vbn 3.4 to
       3.5% low (bias bench, every corner), against 4.3 to 5.0% before.
   * - The cal bench took about 14 CPU minutes a sample in one 990 ns run, and on
       a busy machine no run finished within signoff's time-out.
     - One run held both band edges, each needing the whole 430 ns search at
       4 ps.
     - ``bench/cal.sh`` runs one deck for each edge, one after the other, and
       the lowest edge's band changes 20 ns after enable, so the band change
       still restarts the search.
   * - A 6 ps step cap ended the highest edge one code higher (+22 mV) and saved
       5%; 8 ps was slower.
     - XSPICE sets trtol to 1, and gear's damping of the swing depends on the
       step.
     - The step cap stays at 4 ps (superseded by the next row).
   * - With gear the calibrated code depended on the step: at tt the highest edge
       ended on code 17 at 2 and 4 ps and on 18 at 5 ps, and gear with trtol 15
       and an 8 ps cap on 18 (scratch copies of the cal deck, commit bdd2f1f).
     - Gear's numerical damping takes swing out of the oscillator, more the
       longer the step, so the search asks for more current.
     - The cal deck integrates with trap at 4 ps and reltol 2e-3. At tt trap ends
       on code 16 at 3, 4, 5, 6 and 8 ps with 0.7526 to 0.7535 Vppd, and reltol
       2e-3 changes the swing by 0.3 mV. The high edge took 337 s of CPU against
       494 s with gear. ``signoff sim ... cal --samples 0`` on commit dc83e35,
       three corners at once: codes 16 (high edge) and 6 to 9 (low edge), 0.728
       to 0.815 Vppd, 21.5 cycles, 312 to 370 s of CPU an edge.
   * - stress, tune and tuning_noise took 483 to 611, 350 to 401 and 265 to 314 s a
       corner in the CI run on commit 384adfc, stress at fast_hot above the 8 minutes
       a CI run may take.
     - Gear at a 2 ps cap; at 4 ps gear's damping read the stress swing 21 mV low.
     - Trap at 4 ps, as in the cal deck. At tt (``signoff sim``, scratch copy of
       commit 384adfc against main, side by side): stress 248 s against 457 s of
       CPU, 1.0303 Vppd, 0.2076 V and 1.4104 V against 1.0245, 0.2068 and 1.4093;
       tune 210 s against 386 s, 4.5547 to 5.7369 GHz and 164.72 MHz against
       4.5548 to 5.7386 and 164.87; tuning_noise 129 s, -111.10 dBc/Hz against
       -111.085 in the CI run.
   * - Repeating the old bit-0 device as the DAC unit left bit 4 4.3% low.
     - The old wide-finger legs carried more current per um.
     - A 3.41 um unit with a 15-unit base leg: base, LSB and full scale within 2%
       (DAC bench, tt).
   * - A switch and charge dummy for every DAC unit gave 326 extracted devices,
       and top took 140 s of CPU against 56 s.
     - Device count.
     - Units share a switch in pairs and each bit has one dummy device: 199
       extracted devices.
   * - In the first DAC layout emp and emn coupled by 36 fF, and each emitter
       carried 93 fF (top swing at tt 0.592 Vppd against 0.664).
     - 1.2 um Metal2 lines 0.3 um apart, drains facing sources.
     - A vss line between the emitter lines, 0.8 um spaces and the second unit of
       each pair flipped: 58 fF and 6 fF (extraction).
   * - DRC failed on M2.b, off-grid shapes, Via1 size and spacing, Gat.d and Cnt.f
       in the first DAC layout.
     - Wide via2 pads on narrow lines, shapes off the 5 nm grid, a poly bar at the
       dummies' active edge.
     - Pads as wide as the line, every shape snapped to 5 nm, a poly contact on
       each dummy finger.
   * - DRC LU.b in the DAC layout of commit e33cbb0: a corner of bit 2's charge
       dummy lay 21.0 um from the nearest substrate tie.
     - The charge dummies sit below the logic, right of the ring, with the logic's
       two taps above them. The kit's deck passed it, as its LU.b keeps every
       active shape that touches the sized ties, however far its other parts lie.
     - The ring's lower side runs on under the dummies to the logic's last tap:
       every corner of N+ active lies within 15.3 um of a tie (make layout on
       commit d25f4a1, read with klayout.db).
   * - The unit DAC netlist (182 devices) took a calibration run from about 6.3 to
       about 8.3 CPU minutes at typical, 8.8 at slow_cold (cal bench, a busy
       machine).
     - The whole-circuit benches simulate every unit and its switch.
     - Each half-leg's pair sources are strapped in the layout, so its units and
       its switch segments merge in LVS, and the schematic has one current device
       and one switch a half-leg (66 devices). top at typical went from 98 to
       58 s of CPU with the same figures.
   * - With the merged current devices written as ng fingers, the top bench read
       5% more swing.
     - The kit's model gives a 15-finger device about 10 fF less drain
       capacitance than 15 separate units, and the units are drawn separately.
     - The current devices are written with m, which keeps the emitter load
       within 0.02%. Copies made with m share one mismatch draw, so the tail's
       mismatch in the whole-circuit benches is that of one unit, larger than the
       drawn half-leg's: pessimistic.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges allow: slow and cold at high supply (ss, -40 C, 1.57 V and
1.26 V, passives wcs), fast and hot at low supply (ff, 85 C, 1.43 V and 1.14 V,
passives bcs), and passives against transistors (ss with bcs and ff with wcs, each
at its process corner's own supply and temperature). It was run for the
comparator, the peak detector, the LO buffer and the bias block on commit b723d68
(schematic, 750 s of CPU). Every row was met. The tank has not been run there yet.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss, cold, high supply
     - ff, hot, low supply
     - ss with bcs
     - ff with wcs
   * - comparator_resolve (at most 5 ns)
     - 0.988
     - 0.814
     - 1.384
     - 0.680
   * - comparator_wrong_decisions (0)
     - 0
     - 0
     - 0
     - 0
   * - comparator_resolve_crossings, vdd_logic 1.14 V (at most 10 ns)
     - 1.391
     - 0.814
     - 1.384
     - 0.817
   * - detector_threshold (0.775 to 0.874 V)
     - 0.861
     - 0.785
     - 0.783
     - 0.864
   * - LO swing at 5, 4.45 and 5.7 GHz (at least 0.3 V)
     - 0.529, 0.547, 0.507
     - 0.426, 0.439, 0.409
     - 0.468, 0.482, 0.450
     - 0.472, 0.488, 0.452
   * - bias_ok_margin, sigma over mean of 30 (at most 0.2)
     - 0.066
     - 0.079
     - 0.060
     - 0.089

The detector threshold holds with little room at the passives crossings, 8 mV
above its minimum and 10 mV below its maximum, without mismatch.

The repaired tank was run there on commit 8318f64 (``make crossings
CROSSING_BENCHES="tank top"`` and ``"tune stress"``, the DAC extracted, the core
schematic). top and tune run at code 10000 from the pins. tank_q misses at every
crossing, as it does at the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, cold, high supply
     - ff, hot, low supply
     - ss with bcs
     - ff with wcs
   * - tank Q, highest and lowest edge (tank_q, at least 10)
     - 10.17, 8.90
     - 9.49, 9.04
     - 9.94, 9.30
     - 9.99, 8.68
   * - LO swing from enable (at least 0.3 V)
     - 0.491
     - 0.387
     - 0.430
     - 0.419
   * - t90 from enable (ns)
     - 16.6
     - 41.2
     - 18.1
     - 42.9
   * - side balance, in-phase mode
     - 1.0002, 0.097
     - 0.9998, 0.062
     - 1.0005, 0.107
     - 1.0003, 0.057
   * - lowest and highest frequency (coverage rows, at most 4.8 and at least 5.3 GHz)
     - 4.443, 5.660
     - 4.651, 5.889
     - 4.718, 5.917
     - 4.389, 5.646
   * - least overlap of adjacent bands (MHz)
     - 125
     - 170
     - 181
     - 136
   * - stress swing, code from the pins (stress_swing, at least 1.0 Vppd)
     - 1.021
     - not finished
     - 1.030
     - 1.015
   * - most forward tank junction (junction_forward, at most 0.3 V)
     - 0.226
     - not finished
     - 0.189
     - 0.164
   * - largest oxide or junction voltage (oxide_stress, at most 1.5 V)
     - 1.534, missed
     - not finished
     - 1.409
     - 1.482

Two stress cases fail there and are on the pending list. At slow and cold with high
supply the oxide figure reaches 1.534 V at band 00, vtune 0.1 V, 1.025 Vppd. At fast
and hot with low supply the four code-from-the-pins cases ran (1.026 to 1.041 Vppd),
but the fifth, the first code at band 00, vtune 1.1 V, did not finish within
signoff's 30 minutes. Both are fixed on commits de12c67 and b32f927 (next section),
which also records a new stop at ff with wcs.

The start-up row is the specification's at slow and cold only; at fast and hot the
first code starts the highest edge more slowly, because the start threshold rises
to about 4.3 mA there (design notes, band leg).

Stress at the crossings: rest level and run length
--------------------------------------------------

The two stress cases that failed in ``make crossings`` on commit 8318f64 (above).
Runs: ``signoff sim signoff/forgeclapp.toml stress --corner C --samples 0`` at the
corners, and ``signoff sim build/crossings/crossings.toml stress --corner C
--samples 0`` at the crossings (configuration from ``make crossings-config``), the
core and the DAC schematic. Before: commit bdd2f1f. After: commit de12c67 (tt,
slow_cold, fast_hot, ss cold high supply) and commit b32f927 (the three other
crossings, and tt again, which gave the same figures to the digit). Node levels are
from scratch copies of a run's deck with one condition, 45 ns, every node and
pair printed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Oxide 1.534 V at ss, -40 C, 1.57 V (1.529 V with the schematic DAC on
       commit bdd2f1f), band 00, vtune 0.1 V, 1.03 Vppd, against 1.5.
     - The open band1 nodes (db1_p, db1_n). They rest at 0.84 V, 0.67 of the
       1.26 V logic supply, and the coil end swings them from 0.21 to 1.53 V.
       The 1.53 V stands across the band1 switch's drain and the band1
       varactor's n-well to the substrate, and 1.52 V across the switch's gate
       (at 0 V) to its drain. Band0's nodes reach 1.51 V.
     - Rest level 0.6 of vdd: xrest_bottom 44 um instead of 58.7 um, 6 uA. The
       band1 nodes then rest at 0.76 V there and swing from 0.13 to 1.44 V.
   * - At ff, 85 C, 1.43 V the run stopped in its fifth case (first code,
       band 00, vtune 1.1 V), which did not finish within 30 minutes.
     - Not a stall: the run as a whole ran out of time (below). The bench, not
       the circuit.
     - The benches run the schematic DAC since commit 6a59a40: 455 s of CPU
       there. KLU for about 10% less CPU, and a log line for each trial.

Band1 node of the open bank, lowest and highest over 40 to 45 ns (the node that
sets the oxide figure at band 00):

.. list-table::
   :header-rows: 1

   * - Case
     - Rest level
     - Lowest, highest (V)
   * - ss, -40 C, 1.57 V, band 00, vtune 0.1 V, code 23 (1.03 Vppd)
     - 0.84 V (0.67)
     - 0.207, 1.529
   * - the same
     - 0.76 V (0.6)
     - 0.129, 1.439
   * - ss, -40 C, 1.57 V, first code, vtune 1.1 V (1.37 Vppd)
     - 0.84 V (0.67)
     - 0.165, 1.526
   * - the same
     - 0.76 V (0.6)
     - 0.085, 1.439
   * - ff, 85 C, 1.43 V, first code, vtune 1.1 V (1.27 Vppd)
     - 0.76 V (0.67)
     - 0.165, 1.329
   * - slow_cold, band 00, vtune 0.1 V, code 28 (1.04 Vppd)
     - 0.68 V (0.6)
     - 0.053, 1.370
   * - slow_cold, first code, vtune 1.1 V (1.26 Vppd)
     - 0.68 V (0.6)
     - 0.069, 1.312

The band node swings 0.63 to 0.69 V either way about its rest level at 1.0 to
1.37 Vppd. Against 1.5 V and the junction row's 0.3 V that leaves rest levels from
0.38 to 0.81 V, or 0.33 to 0.64 of a logic supply between 1.14 and 1.26 V. At 0.6
the band node is no longer the worst pair: at ss, -40 C, 1.57 V the oxide figure
is the main varactor's gate to well at the first code (cp to x, 1.472 V), and in
band 11 a closed band switch's gate (band1, at the 1.26 V logic supply) to x
(1.451 V); the rest level sets neither. A lower level would gain the oxide row nothing, and it raises
the band varactors' slope and the band nodes' noise (tuning_noise, below). The
junction figure is x's, the main varactor's well (-0.245 V at that crossing, first
code), and did not move.

.. list-table::
   :header-rows: 1

   * - Corner
     - stress_swing (at least 1.0 Vppd), before, after
     - junction_forward (at most 0.3 V), before, after
     - oxide_stress (at most 1.5 V), before, after
   * - tt
     - 1.030, 1.025
     - 0.208, 0.207
     - 1.456, 1.409
   * - slow_cold
     - 1.019, 1.019
     - 0.229, 0.228
     - 1.452, 1.443
   * - fast_hot
     - 1.004, 1.016
     - 0.150, 0.150
     - 1.449, 1.365
   * - ss, cold, high supply
     - 1.029, 1.026
     - 0.246, 0.245
     - 1.529 (missed), 1.472
   * - ff, hot, low supply
     - 1.008, 1.002
     - 0.147, 0.147
     - 1.357, 1.326
   * - ss with bcs
     - not run, 1.002
     - not run, 0.209
     - not run, 1.404
   * - ff with wcs
     - not run, no value (1.005 without the first code)
     - not run, no value (0.143)
     - not run, no value (1.410)

The ff, hot, low supply "before" column is a standalone run of the crossing's deck
on commit bdd2f1f (ngspice, not signoff). The passives crossings were not run on
commit bdd2f1f; on commit 8318f64 (DAC extracted, rest 0.67) they gave 1.409 and
1.482 V of oxide.

A new failure, not fixed: at ff with wcs (ff, 85 C, 1.57 V) the first-code case
stops with "timestep too small" in the LO buffer's HBT (xbuffer.xpair_n) at 12.5 ns,
and the run gives no stress figures; the four code-from-the-pins cases ran (in
brackets above). At that instant the base swing is 1.23 Vppd and the buffer's
HBT is saturated, its base 0.65 V above its collector (1.84 against 1.19 V). The
case alone (15 ns copies of the run's deck) stops at 12.1 to 12.5 ns with either
rest level, with KLU or the default solver, with reltol 1e-4, method trap, a 1 ps
step cap, gmin 1e-10, and with the buffer HBTs' self-heating off, so neither the
rest level nor KLU nor the numerics is the cause. It ran on commit 8318f64 with
the DAC extracted. The buffer's saturation at the first code is the circuit's,
like the stop at Nx 8 in the first repaired tank (above); the cure (buffer
headroom, or a lower first code in band 00) is not done.

What the rest level costs, at typical unless named:

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.67 of vdd (bdd2f1f)
     - 0.6 of vdd (de12c67)
   * - tank, highest edge: f, Q, resistance at the bases
     - 5.638 GHz, 10.09, 168.7 Ohm
     - 5.626 GHz, 10.05, 168.0 Ohm
   * - tank, lowest edge
     - 4.4605 GHz, 9.06, 338.3 Ohm
     - the same
   * - tuning_noise (limit -114 dBc/Hz), tt and fast_hot
     - -111.24, -110.83
     - -111.08, -110.72
   * - band nodes' noise at 1 MHz, band0 and band1 (nV/rtHz)
     - 15.6, 15.3
     - 16.2, 15.9
   * - band varactors' tuning slope, band0 and band1 (MHz/V)
     - 54.7, 59.2
     - 57.4, 62.0

The rest switches see 0.08 V less gate drive and the open band varactors sit nearer
their steep region, so the tuning term of an already missed row is 0.1 to 0.2 dB
worse. Not run with the new level: tune, top, cal and the tank at slow_cold and
fast_hot, and the whole ``make crossings``.

``make layout`` draws the shorter bottom resistor in the same 164.8 by 241.5 um
cell. ``signoff run -j 2 signoff/core.toml`` on commit b32f927 (documents aside):
DRC 0 errors and LVS match for both cells, 615.8 fF of the core's wiring (617.6 on
commit e5f98ec), and tank_q_extracted 8.17 at fast_hot, highest edge, against 8.23
on commit 4ea28fc (missed, pending); 87 s of CPU.

The fifth case at ff, 85 C, 1.43 V does not stall:

- Alone (a copy of the run's deck with the first code only, 45 ns) it took 102 s
  of CPU with the DAC extracted and 47 s with it schematic. Its 22,520 time points
  are those of the 2 ps step cap: no rejected steps and no "timestep too small".
  The HBT model's note on a NaN temperature comes once, before the first
  operating point, in every stress run at every corner alike.
- The whole run on commit 8318f64's configuration (the DAC extracted; a scratch
  configuration under build/) ended through signoff in 23.5 minutes of wall time
  at a load of 5 to 7 on 8 cores and met its rows (1.026 Vppd, 0.129 V, 1.378 V).
  It ran 13 transients, three for each code search and one for the first code,
  against 9 to 10 at the other corners: the fixed first guesses fit ff worst.
- The crossing run of commit 8318f64 had ten busy processes on eight cores (CPU
  time, below), so its 30 minutes ran out during the fifth case, the last to print.

On commit b32f927 the run at that crossing takes 455 s of CPU (11 transients) and
meets its rows. KLU gave the same swing to the digit for 47.0 against 41.7 s of CPU
(schematic) and 94.3 against 85.9 s (DAC extracted), one transient of the first
code, the two solvers side by side. A 4 ps step cap would halve the time but reads
the swing 21 mV lower (1.253 against 1.274 Vppd, the same case), so the 2 ps cap
stays. With the DAC extracted the run still needs about 20 CPU minutes there
(pending, extracted_cells_in_benches).

Calibration over mismatch
-------------------------

``make cal-mismatch`` runs the cal bench with 10 fixed-seed mismatch samples at
slow_cold. On commit 4ea0d7c (schematic, the DAC then written as units in pairs,
each unit with its own mismatch draw) both band edges of all 10 samples met their
rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over 10 samples and both edges
     - Limit
   * - base swing after calibration
     - 0.702 to 0.777 Vppd (mean 0.746, sigma 0.020)
     - 0.64 to 0.96
   * - cycles from enable or the band change to cal_done
     - 20.26 to 21.51
     - at most 40
   * - LO swing after calibration
     - 0.441 to 0.525 Vppd
     - at least 0.3
   * - final code, highest and lowest edge
     - 21 to 27, 8 to 11
     -

The awk that prints the spread read the wrong log in that run; it was fixed and the
figures above were read from the swing_vppd lines of the same run's logs.

On the repaired tank with the band leg (commit 158bc0d, schematic, ``make
cal-mismatch CAL_JOBS=3`` in a copy of that commit) both band edges of all 10
samples again met their rows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over 10 samples and both edges
     - Limit
   * - base swing after calibration
     - 0.691 to 0.762 Vppd (mean 0.728, sigma 0.020)
     - 0.64 to 0.96
   * - cycles from enable or the band change to cal_done
     - 20.26 to 21.51
     - at most 40
   * - LO swing after calibration
     - 0.429 to 0.517 Vppd
     - at least 0.3
   * - supply current, highest and lowest edge
     - 7.25 to 7.62 mA, 4.53 to 4.81 mA
     - at most 11 at typical
   * - final code, highest and lowest edge
     - 14 to 19, 5 to 8
     -

Each ngspice run took 385 to 438 s of CPU, three samples at a time beside other
simulations.

Swing drift at a fixed code
---------------------------

The calibration holds the code that it found at one vtune, and a PLL then moves
vtune over 0.1 to 1.1 V. ``bench/swing_drift.sp`` holds the search's first code
(10000, 16) at the DAC pins of the analog blocks without the logic, in each band at
both vtune ends, and reads the differential base swing 140 to 145 ns after enable
and the frequency over 20 periods from there. ``make swing-drift`` on commit
6a8fabe (schematic, tt, slow_cold and fast_hot, two runs at a time) gave:

.. list-table:: Base swing in Vppd (frequency in GHz) at code 16
   :header-rows: 1

   * - Band
     - vtune (V)
     - tt
     - slow_cold
     - fast_hot
   * - 00
     - 0.1
     - 0.750 (5.75)
     - 0.741 (5.66)
     - 0.792 (5.78)
   * - 00
     - 1.1
     - 1.315 (5.25)
     - 1.239 (5.16)
     - 1.340 (5.39)
   * - 00
     - ratio 1.1 / 0.1
     - 1.752
     - 1.673
     - 1.691
   * - 01
     - 0.1
     - 0.692 (5.42)
     - 0.695 (5.30)
     - 0.681 (5.51)
   * - 01
     - 1.1
     - 1.063 (4.97)
     - 1.016 (4.86)
     - 1.062 (5.10)
   * - 01
     - ratio 1.1 / 0.1
     - 1.536
     - 1.462
     - 1.559
   * - 10
     - 0.1
     - 0.813 (5.13)
     - 0.810 (5.01)
     - 0.792 (5.23)
   * - 10
     - 1.1
     - 1.115 (4.70)
     - 1.075 (4.60)
     - 1.099 (4.84)
   * - 10
     - ratio 1.1 / 0.1
     - 1.371
     - 1.328
     - 1.387
   * - 11
     - 0.1
     - 0.889 (4.96)
     - 0.884 (4.83)
     - 0.865 (5.06)
   * - 11
     - 1.1
     - 1.133 (4.55)
     - 1.105 (4.45)
     - 1.103 (4.68)
   * - 11
     - ratio 1.1 / 0.1
     - 1.275
     - 1.250
     - 1.275

At code 16 the swing is inside the 0.64 to 0.96 Vppd calibration window at vtune
0.1 V in every band and corner (0.681 to 0.889 Vppd), and above it at 1.1 V in every
band and corner (1.016 to 1.340 Vppd), by 0.056 Vppd at the least (slow_cold,
band 01) and 0.380 Vppd at the most (fast_hot, band 00). The window spans a ratio of
1.5 (0.96 / 0.64); the ratio at code 16 exceeds it in band 00 at every corner and in
band 01 at tt and fast_hot. Only the two vtune ends ran, so where between them the
swing crosses 0.96 Vppd is not known, and the ratio was read at code 16 alone, not at
the codes that the calibration ends on.

The amplitude settles slowly. The first run of the target, on commit a96bafc, read
40 to 45 ns after enable; copies of three of its runs taken to 150 ns (tt band 00 at
both vtune ends, slow_cold band 01 at 1.1 V) fell by 1.3 to 2.3% from there to 140 to
145 ns, so the bench now reads there. On commit 6a8fabe the swing 90 to 95 ns after
enable is 0.17 to 0.75% above the tabled one.

Tank repair, first steps
------------------------

A review of the circuit as built found that the tank misses the phase-noise limit
through the noise at its varactors and its own Leeson term, and that its junctions
and oxides are overstressed. This section keeps what has been done on it so far.
The core itself is still the one described above.

The vvar decap had its gate on vcc and its drain on vvar, so vvar saw about 81 fF.
It is now a 250 kOhm rhigh and 40 pF of MIM (four 81.5 um plates) to vss: a 16 kHz
corner. A MOS cap would sit in depletion at 0.15 V. vvar now settles with a 10 us
time constant, so vcc must be up about 50 us before en.

Two benches measure the findings. ``tuning_noise`` scans the parallel resonance of
every band and vtune (.ac, tail off) for the steepest 0.1 V step, runs four
transients around it, and reads the common-mode noise across the two varactors at
1 MHz with vtune from a noiseless source. ``stress`` raises the code from the pins
until the base swing is at least 1.0 Vppd at both vtune ends of band 00 and band 11,
and reads the most forward junction and the largest voltage across any thin oxide
or junction of the tank. At typical (``signoff sim signoff/forgeclapp.toml BENCH
--corner tt`` on commit ce847bb and its successor, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Limit
   * - steepest large-signal slope, band 00, vtune 0.4 to 0.5 V
     - 0.94 GHz/V
     -
   * - common-mode noise across the varactors at 1 MHz, vtune 0.45 V
     - 5.89 nV/rtHz
     -
   * - tuning term (K v)^2/(2 fm^2) at 1 MHz
     - -108.1 dBc/Hz
     - -114
   * - base swing of the stress runs (codes 28, 20, 24 and 15)
     - 1.08 to 1.21 Vppd
     - at least 1.0
   * - most forward junction (coil-end n-well at band 00, vtune 0.1 V)
     - 0.73 V
     - 0.3
   * - largest thin-oxide or junction voltage (open band-switch drain)
     - 1.82 V
     - 1.5

With V1 fixed, the tuning term is 6 dB short. The review expected about -106 dBc/Hz
from the 6.5 kOhm varactor resistors alone; the bench gives 5.9 nV/rtHz in all.

Leeson estimate of the tank term
--------------------------------

The tank bench now also prints the differential resistance at the bases at the
parallel resonance. The tank term of the Leeson formula, 2FkT/Ps (f/(2 Q fm))^2 at
1 MHz, with Ps at 0.64 Vppd, F = 3 and T = 300 K, from the tank bench at each
corner (bare cap_cmim, as the core still is; F from the HBT's .noise is not done yet):

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - f (GHz)
     - Q
     - R at the bases (Ohm)
     - Ps (mW)
     - Tank term (dBc/Hz)
   * - tt
     - highest
     - 5.61
     - 13.6
     - 217
     - 0.236
     - -113.5
   * - tt
     - lowest
     - 4.45
     - 10.5
     - 329
     - 0.155
     - -111.4
   * - slow_cold
     - highest
     - 5.44
     - 13.1
     - 200
     - 0.255
     - -113.7
   * - slow_cold
     - lowest
     - 4.31
     - 10.1
     - 310
     - 0.165
     - -111.6
   * - fast_hot
     - highest
     - 5.80
     - 14.1
     - 236
     - 0.217
     - -113.1
   * - fast_hot
     - lowest
     - 4.60
     - 10.9
     - 349
     - 0.147
     - -111.2

Together with the tuning term (-108.1 at typical) the estimate at the lowest edge is
about -106.5 dBc/Hz at typical, against -110. With cap_rfcmim on the tank caps the
lowest edge has a Q of 8.9 and 270 Ohm (design review), so the tank term is worse
still. The repair is not done: the tank is still the landed one.

The repaired tank, first attempt
--------------------------------

The repaired tank was first built and simulated on commit a18297d (with the DAC of
commit 9751462) and taken back out on commit 91bb047, because it overdrove the
lowest band at the search's first code and ngspice stopped there. It came back with
the band leg (next section). The design of that first attempt:

- Varactor gate on the coil end (DC vtune), body, source and drain on x, and x at
  vvar (0.15 V) through 2 kOhm of rppd. The well never sees the coil end's swing;
  x swings about 0.27 V either way at 1.0 Vppd. The gate moves from depletion into
  accumulation as vtune rises, so the frequency still falls as vtune rises.
- Each band step is a fixed cap and a varactor switched together (band0: 0.13 pF and
  15 um, band1: 0.27 pF and 40 um), so every band keeps about the same vtune range
  (9 to 10% in the tank bench) instead of 10% at the top and 5% at the bottom.
- An open band node rests at 0.8 V through 200 kOhm of rhigh, fed through a PMOS
  that the band bit opens, so that a closed switch puts no current into vvar's
  250 kOhm filter.
- cap_rfcmim for C1, C2, the coupling caps and the fixed cap, 20 fF on each coil end
  and 10 fF on each x, the kit's ddnwpsub on every varactor well in the benches.
- C1 = C2 = 0.8 pF, a 4.71 nH coil (Q 15 at 5 GHz), Nx 12, a 20 uA emitter bleed,
  and the DAC at a 5.2 um unit with an 11-unit base leg (2.28 mA, 5.59 mA at code
  10000, 8.70 mA full scale at tt). That DAC was drawn clean once as well: at that
  size the base and bit-4 charge dummies need fingers as tall as the room down to
  the substrate ring (about 18 um), or they overlap and fail CntB and M1.c1.

.. list-table::
   :header-rows: 1

   * - Figure (typical unless named)
     - Landed tank
     - Repaired tank
   * - tank bench, highest and lowest edge (GHz)
     - 5.61, 4.45
     - 5.61, 4.45
   * - tank Q, highest and lowest edge
     - 13.6, 10.5
     - 11.0, 9.2
   * - resistance at the bases, highest and lowest edge (Ohm)
     - 217, 329
     - 178, 339
   * - t90 from enable at code 10000, tt and slow_cold (ns)
     - 20.3, 25.2
     - 22.0, 20.4
   * - steepest large-signal slope (GHz/V)
     - 0.94
     - 0.84
   * - common-mode noise across the varactors at 1 MHz (nV/rtHz)
     - 5.89
     - 3.90
   * - tuning term at 1 MHz (dBc/Hz, limit -114)
     - -108.1
     - -112.7
   * - most forward tank junction at 1.0 Vppd (V, limit 0.3)
     - 0.73
     - not run
   * - largest tank oxide or junction voltage at 1.0 Vppd (V, limit 1.5)
     - 1.82
     - not run

Figures are from ``signoff sim signoff/forgeclapp.toml BENCH --corner C`` on the two
commits, schematic. The stress bench was not run on the repaired tank.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Next step
   * - The tune bench stopped with "timestep too small" in a core HBT at band 10
       and 11, vtune 1.1 V (tune, tt). A deck of the analog blocks at band 11,
       vtune 1.1 V, code 10000 showed 1.52 Vppd at the bases, the bases at 1.9 V
       (0.4 V above the collectors) and x at -0.25 V before it stopped; with Nx 8
       the LO buffer's HBT stopped instead, its base 0.9 V above its collector.
     - With cap_rfcmim the highest edge has 178 Ohm at the bases against 339 at
       the lowest, so the first code, which must start the highest edge within
       30 ns, is 2.3 times what the lowest edge needs for 0.8 Vppd.
     - The first code has to depend on the band: a DAC whose unit current the
       band bits scale, or a search that starts lower in the low bands. Either
       changes the plan, so it goes to a fresh review first.
   * - The first repaired tank (C1 = C2 = 1.5 pF, 3.45 nH, Nx 8) did not start at
       the highest edge (0.1 mV after 50 ns at code 10000, top, tt).
     - 123 Ohm at the bases: the varactor wells and the open band switches load
       x, and cap_rfcmim adds its bottom-plate loss.
     - Smaller C1 and C2 (0.8 pF), Nx 12 and a larger DAC. A transient of the
       analog blocks that reads the growth rate between 12 and 21 ns picked the
       sizes; the small-signal resistance at the bases with the tail on did not
       track the growth.
   * - Band caps switched differentially across the coil ends: Q 4.6 in band 11 at
       vtune 1.1 V (tank bench).
     - The coil with the shunt caps resonates near 6.6 GHz, just above the band,
       so the coil's loss is multiplied.
     - Band caps stay in parallel with the varactor.
   * - Well at 1.15 V with a switch between two band caps: the switch's nodes
       swing about 0.5 V around 0 V when it is closed.
     - The closed switch sits midway in the series branch.
     - Well at vvar, switches at x.
   * - With x at 0 V and the kit's n-well diode on x, ngspice stopped at enable.
     - At enable the base common mode dips by 0.42 V and x follows through the
       coupling cap to -0.40 V, forward-biasing the diode, whose model is made
       for reverse bias. The tail's turn-on pulls the emitters down by 0.7 V
       before the HBTs conduct, and C1 drags the bases along.
     - x at vvar (0.15 V) and a 20 uA emitter bleed, which keeps the HBTs on
       before en: x then stays above -0.1 V at enable.
   * - With the band switches' rest level fed from a divider, bands 01 to 11 tuned
       the wrong way at low vtune (tuning_noise scan, tt).
     - A closed switch passed its rest current into vvar's 250 kOhm filter and
       lifted vvar by several hundred mV.
     - A PMOS that the band bit opens cuts the rest path of a closed switch.
   * - Varactor bias resistors of 1 MOhm (hand calculation).
     - x then follows the base through the coupling cap, and the base bias
       resistors' common-mode noise (about 8 nV/rtHz) reaches the varactor.
     - The return stays a few kOhm; 2 kOhm gives 3.9 nV/rtHz in all.
   * - The open band switches take the top edge's resistance at the bases from
       about 300 to 180 Ohm (tank bench, tt, with and without switches).
     - The off switches and their drains load the branch.
     - Open: smaller switches cost Q at the lowest edge, where the phase-noise
       estimate is already short.

The tank term at the lowest edge is no better in the repaired tank (Q 9.2 and 339
Ohm give about -110.2 dBc/Hz at 0.64 Vppd, F = 3), because the realistic capacitor
and well models cost more Q than the repair won back. The start-up gain ties the
resistance at the highest edge to the first code, so more signal power at the
lowest edge also needs the band-dependent first code.

The repaired tank with the band leg
-----------------------------------

The tail current that gives 0.8 Vppd at the bases was read from whole-circuit
transients of the analog blocks at fixed codes (swing read 35 to 40 ns after
enable, scratch decks outside the project, on the core of commit e13be77):

.. list-table::
   :header-rows: 1

   * - Band edge
     - tt (mA)
     - slow_cold (mA)
     - fast_hot (mA)
   * - band 00, vtune 0.1 V (highest edge)
     - 6.0
     - 6.2
     - 5.6
   * - band 00, vtune 1.1 V
     - 3.7
     - 3.8
     - 3.6
   * - band 01, vtune 0.1 and 1.1 V
     - 4.6, 3.4
     -
     -
   * - band 10, vtune 0.1 and 1.1 V
     - 4.3, 3.2
     -
     -
   * - band 11, vtune 0.1 V
     - 4.0
     - 4.1
     - 4.3
   * - band 11, vtune 1.1 V (lowest edge)
     - 3.35
     - 3.3
     - 3.4

Near 0.8 Vppd the swing rises 0.2 to 0.3 Vppd per mA, and above about 1.45 Vppd
ngspice stops. Band 00 needs far more current than the other bands because its
open band switches load the branch, so the DAC got a band leg that only band 00
turns on (design review, band leg). With it, the first code drives at most
1.39 Vppd, at band 00, vtune 1.1 V (stress bench, tt), and the search then brings the
swing down.

The whole ``signoff run signoff/forgeclapp.toml`` on commit f8bea5b (schematic)
met every built row but ``tank_q`` and ``tuning_noise``, at every corner, the
calibration rows with three mismatch samples each:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - oscillates (LO swing at code 10000)
     - 0.414 V
     - fast_hot
   * - coverage_low, coverage_high
     - 4.684, 5.662 GHz
     - fast_hot, slow_cold
   * - band_overlap
     - 123 MHz
     - fast_hot
   * - startup (t90)
     - 22.3 ns
     - slow_cold
   * - cal_cycles
     - 21.5
     - slow_cold
   * - cal_swing
     - 0.710 to 0.849 Vppd
     - slow_cold
   * - lo_swing
     - 0.415 V
     - fast_hot
   * - supply_current
     - 7.76 mA
     - tt
   * - tank_q (missed)
     - 8.91
     - slow_cold, lowest edge
   * - tuning_noise (missed)
     - -110.8 dBc/Hz
     - fast_hot
   * - stress_swing
     - 1.004 Vppd
     - fast_hot
   * - junction_forward
     - 0.229 V
     - slow_cold
   * - oxide_stress
     - 1.456 V
     - tt

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first band leg (unit 2.9 um, 9 units) gave 4.99 mA at the first code in
       band 00 and 6.6 mA at full scale, which left no start-up margin and could
       not reach 1.0 Vppd at the highest edge for the stress rows.
     - The highest edge needs 6.2 mA at 0.8 Vppd at slow_cold and about 7.5 mA at
       1.0 Vppd.
     - Unit 3.45 um, base 17 and band leg 10 units a half-leg: 5.56 mA at the first
       code and 7.50 mA at full scale in band 00 (DAC bench, tt).
   * - The tuning_noise bench counted only the main varactors. The open band
       varactors tune too: 55 and 59 MHz/V at band 00, vtune 0.85 V (tuning_noise,
       tt, 10 uA into each band's nodes), and with 200 kOhm rest resistors their
       nodes carried about 40 nV/rtHz at 1 MHz (hand estimate), which would have
       made the tuning term about 4 dB worse than the bench said.
     - A rest path of 200 kOhm and an undecoupled divider on a node with a few
       100 fF to ground.
     - 20 kOhm rest resistors, 4 um rest switches and 20 pF on the rest node: 15.6
       nV/rtHz on the band nodes. The bench now reads the band nodes' noise and the
       frequency's sensitivity to them and adds that term in amplitude. The rest
       resistors cost about 9% of the Q at the highest edge (11.05 to 10.09, tank
       bench variants at tt) and 2% at the lowest.
   * - tuning_noise misses -114 dBc/Hz: -111.2 at tt and -110.8 at fast_hot (whole
       run on commit f8bea5b), -112.2 at tt for the main varactors alone.
     - 3.9 nV/rtHz from the 2 kOhm varactor return at 0.88 GHz/V, plus the band
       nodes' term.
     - Not fixed. A 1.5 kOhm return with 55 um varactors gave -111.3 at fast_hot,
       and 10 kOhm rest resistors -110.4 (tuning_noise, fast_hot, on copies of
       commit 158bc0d); neither was kept, because both cost tank Q.
   * - tank_q misses 10 at the lowest edge: 8.91 at slow_cold, 9.05 at tt.
     - With the coil alone lossy the phase-slope Q at the lowest edge is about
       12.1, and the rest of the tank (coil ideal) 35.5 (tank bench variants at tt).
     - Not fixed. See the variants below.

Tank bench variants at typical, each one change to the core of commit f8bea5b (scratch copies of the tank bench, .ac):

.. list-table::
   :header-rows: 1

   * - Variant
     - Highest edge Q
     - Lowest edge Q
     - Lowest edge (GHz)
   * - as built
     - 10.09
     - 9.05
     - 4.46
   * - band switches 1.5 times wider
     - 7.79
     - 9.35
     - 4.26
   * - varactors l = 0.35 um
     - 9.79
     - 9.27
     - 4.62
   * - main varactor in 26 fingers
     - 10.16
     - 9.05
     - 4.46
   * - coupling cap as bare cap_cmim (not allowed, for the share)
     - 10.93
     - 9.70
     - 4.51
   * - C1 and C2 as bare cap_cmim (not allowed, for the share)
     - 10.45
     - 9.32
     - 4.47
   * - coupling cap 4 pF
     - 9.86
     - 9.11
     - 4.49
   * - base bias resistors ten times larger
     - 10.08
     - 9.23
     - 4.45
   * - rest resistors 200 kOhm
     - 11.05
     - 9.23
     - 4.45
   * - rest resistors 50 kOhm
     - 10.83
     - 9.16
     - 4.46
   * - C1 = C2 = 1.2 pF
     - 6.95
     - 8.26
     - 4.25
   * - C1 = C2 = 0.45 pF
     - 11.81
     - 9.82
     - 4.70
   * - C1 = C2 = 0.45 pF and 6% more inductance
     - 11.32
     - 9.58
     - 4.56
   * - C1 = C2 = 0.34 pF
     - 12.20
     - 10.11
     - 4.81
   * - coil without loss (for the share)
     - 70.3
     - 35.5
     - 4.50
   * - band switches 0.7 times as wide
     - 11.10
     - 8.51
     - 4.61
   * - band switches with half their drain and source areas (for the share)
     - 10.80
     - 9.05
     - 4.53
   * - band varactors as bare cap_cmim (for the share)
     - 10.37
     - 9.26
     - 4.51
   * - no n-well diodes on the band nodes (for the share)
     - 10.89
     - 8.96
     - 4.51

The band switches set the trade between the two edges: open, their junctions load
the highest edge (0.7 times as wide gives 197 against 169 Ohm there), closed, their
resistance loads the lowest. The last four rows were run on the core of commit
7d60d99, whose two Nx 6 devices a side give the first row within 0.1%.

Smaller C1 and C2 raise the Q but also the resistance at the bases (469 against
338 Ohm at the lowest edge with 0.45 pF and 6% more inductance), which lowers the
signal power at a given swing: the Leeson term gets about 0.9 dB worse for 6% more
Q. With C1 = C2 = 0.34 pF the lowest edge reaches 10.1, but at 4.81 GHz, above the
4.8 GHz that the coverage rows need with corner margin.

Phase-noise estimate of the repaired tank
-----------------------------------------

``make leeson`` (commit 3811cd5, schematic, the core of commit f8bea5b) estimates the
phase noise at 1 MHz at the eight band edges (four bands, vtune 0.1 and 1.1 V) of each
corner. It runs ``bench/leeson.sh``, a command bench of signoff, from a configuration that
it generates under build/ (not CI), and the tuning_noise bench, at tt, slow_cold and
fast_hot.

- Tank term, (2 F k T / Ps) (f0 / (2 Q fm))^2: f0, Q = (f/2) dphi/df and R = ``|Z|`` at the
  parallel resonance from an .ac of the tank bench's circuit (core, coil, wells, wire
  estimates, DAC off), Ps = (0.64/2)^2 / (2 R), T the corner's temperature.
- Code at each edge: two 40 ns transients of the same circuit with the code at the DAC pins
  (code 8, then the code that a swing proportional to the tail units would need), and a line
  through the two swings (36 to 40 ns) to 0.8 Vppd, rounded. The same transients give the
  oscillation frequency, 0.7 to 2.6% above f0.
- F: with the tail on at that code (operating point only, the oscillator not started), a
  .noise of v(bp) - v(bn) at the oscillation frequency, with ngspice's per-device
  contributions. F is the total output noise over the part from the tank's own devices:
  coil, resistors, capacitors, varactors, band switches and rest paths, well diodes, and the
  bench's bias resistors, which also set R. The rest is the HBTs (with their substrate and
  thermal resistors), 35 to 57% of the total, and the tail DAC with the bias block behind
  vbn, 6 to 8%. The device parts add up to the total within 1e-10 in power.
- Tuning term: pn_dbc of ``signoff sim signoff/forgeclapp.toml tuning_noise --corner C
  --schematic --samples 0`` (-111.24, -111.85 and -110.82 dBc/Hz at tt, slow_cold and
  fast_hot), added in power at every edge of its corner.

Every edge misses -110 dBc/Hz. The worst is -107.6 dBc/Hz at fast_hot, band 10, vtune
1.1 V. The margin column is -110 less the total: negative means short.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - f0 (GHz)
     - Q
     - R (Ohm)
     - Ps (mW)
     - F
     - Tank term (dBc/Hz)
     - Tuning term (dBc/Hz)
     - Total (dBc/Hz)
     - Margin to -110 (dB)
   * - tt
     - band 00, vtune 0.1 V
     - 5.637
     - 10.08
     - 168
     - 0.305
     - 2.07
     - -113.6
     - -111.2
     - -109.2
     - -0.8

   * - tt
     - band 00, vtune 1.1 V
     - 5.163
     - 10.99
     - 279
     - 0.183
     - 2.41
     - -112.2
     - -111.2
     - -108.7
     - -1.3

   * - tt
     - band 01, vtune 0.1 V
     - 5.302
     - 9.88
     - 219
     - 0.234
     - 2.26
     - -112.4
     - -111.2
     - -108.8
     - -1.2

   * - tt
     - band 01, vtune 1.1 V
     - 4.886
     - 9.96
     - 306
     - 0.167
     - 2.37
     - -111.5
     - -111.2
     - -108.4
     - -1.6

   * - tt
     - band 10, vtune 0.1 V
     - 5.012
     - 9.36
     - 253
     - 0.203
     - 2.32
     - -111.7
     - -111.2
     - -108.4
     - -1.6

   * - tt
     - band 10, vtune 1.1 V
     - 4.615
     - 9.15
     - 326
     - 0.157
     - 2.35
     - -111.0
     - -111.2
     - -108.1
     - -1.9

   * - tt
     - band 11, vtune 0.1 V
     - 4.840
     - 9.49
     - 277
     - 0.185
     - 2.35
     - -111.7
     - -111.2
     - -108.4
     - -1.6

   * - tt
     - band 11, vtune 1.1 V
     - 4.459
     - 9.07
     - 338
     - 0.152
     - 2.34
     - -111.1
     - -111.2
     - -108.2
     - -1.8

   * - slow_cold
     - band 00, vtune 0.1 V
     - 5.542
     - 10.26
     - 163
     - 0.314
     - 2.48
     - -114.3
     - -111.8
     - -109.9
     - -0.1

   * - slow_cold
     - band 00, vtune 1.1 V
     - 5.106
     - 11.03
     - 259
     - 0.198
     - 2.77
     - -113.2
     - -111.8
     - -109.4
     - -0.6

   * - slow_cold
     - band 01, vtune 0.1 V
     - 5.184
     - 9.34
     - 208
     - 0.247
     - 2.63
     - -112.8
     - -111.8
     - -109.3
     - -0.7

   * - slow_cold
     - band 01, vtune 1.1 V
     - 4.815
     - 9.63
     - 284
     - 0.181
     - 2.75
     - -112.1
     - -111.8
     - -109.0
     - -1.0

   * - slow_cold
     - band 10, vtune 0.1 V
     - 4.892
     - 8.86
     - 241
     - 0.213
     - 2.68
     - -112.1
     - -111.8
     - -109.0
     - -1.0

   * - slow_cold
     - band 10, vtune 1.1 V
     - 4.546
     - 8.79
     - 304
     - 0.168
     - 2.73
     - -111.6
     - -111.8
     - -108.7
     - -1.3

   * - slow_cold
     - band 11, vtune 0.1 V
     - 4.720
     - 8.95
     - 265
     - 0.193
     - 2.72
     - -112.0
     - -111.8
     - -108.9
     - -1.1

   * - slow_cold
     - band 11, vtune 1.1 V
     - 4.392
     - 8.73
     - 319
     - 0.161
     - 2.70
     - -111.6
     - -111.8
     - -108.7
     - -1.3

   * - fast_hot
     - band 00, vtune 0.1 V
     - 5.739
     - 9.75
     - 173
     - 0.297
     - 1.68
     - -113.2
     - -110.8
     - -108.8
     - -1.2

   * - fast_hot
     - band 00, vtune 1.1 V
     - 5.240
     - 10.79
     - 298
     - 0.172
     - 2.18
     - -111.3
     - -110.8
     - -108.1
     - -1.9

   * - fast_hot
     - band 01, vtune 0.1 V
     - 5.426
     - 10.04
     - 227
     - 0.226
     - 1.87
     - -112.2
     - -110.8
     - -108.5
     - -1.5

   * - fast_hot
     - band 01, vtune 1.1 V
     - 4.970
     - 10.02
     - 324
     - 0.158
     - 2.14
     - -110.8
     - -110.8
     - -107.8
     - -2.2

   * - fast_hot
     - band 10, vtune 0.1 V
     - 5.135
     - 9.55
     - 259
     - 0.197
     - 1.96
     - -111.5
     - -110.8
     - -108.1
     - -1.9

   * - fast_hot
     - band 10, vtune 1.1 V
     - 4.695
     - 9.24
     - 341
     - 0.150
     - 2.13
     - -110.4
     - -110.8
     - -107.6
     - -2.4

   * - fast_hot
     - band 11, vtune 0.1 V
     - 4.964
     - 9.77
     - 284
     - 0.181
     - 2.00
     - -111.5
     - -110.8
     - -108.1
     - -1.9

   * - fast_hot
     - band 11, vtune 1.1 V
     - 4.534
     - 9.21
     - 350
     - 0.146
     - 2.12
     - -110.6
     - -110.8
     - -107.7
     - -2.3

F is 2.07 to 2.41 at tt, 2.48 to 2.77 at slow_cold and 1.68 to 2.18 at fast_hot. It
changes fast with the frequency at which it is read: at f0 instead of the oscillation it
is 1.84 to 2.19 at tt, and 2.6 at the tail-on small-signal noise peak (5.87 GHz, tt, band 00,
vtune 0.1 V, a single .noise deck outside the benches). It changes by about 2% between codes 10 and 18 there. A .noise at
the operating point leaves out the HBTs' cyclostationary noise and the tail's noise near
2 f0 and at 1 MHz that the pair mixes to the carrier. The tank and tuning terms are about
equal at the low edges, so neither alone brings the total inside -111.

Not run: the cal bench on this commit, so the codes (0 to 17) are the two-transient
estimate above, without the detector, buffer and logic, not calibration's; at fast_hot,
band 01, vtune 0.1 V, the code-8 transient was still growing (0.39 to 0.43 Vppd between the
two windows), so that code is a little high. ngspice's run of the first deck took 247 to
258 s of CPU a corner and the noise deck 3 s; tuning_noise took 210 to 248 s of wall time a
corner alongside it (CPU not recorded). The whole ``make leeson`` took 1465 s of CPU and
13 minutes of wall time on two cores. Its make target then stopped on tuning_noise's
exit status, which is 1 for a missed row; the table above is ``make leeson-table`` on those
runs after the target was fixed to check the printed figure instead.

Tank Q
------

``bench/tank.sp`` runs an .ac of the core and coil with the tail off and reads the
Q of the parallel resonance at the bases from the slope of the phase,
Q = (f/2) dphi/df. At typical (``signoff sim signoff/forgeclapp.toml tank --corner
tt``) it gives 13.58 at the highest band edge (band 00, vtune 0.1 V) and 10.51 at
the lowest (band 11, vtune 1.1 V). The least over the corners is 10.08, at
slow_cold.
The series branch resonates first, near 5 GHz, and is not the oscillation mode.

Hand equation against the tune bench
------------------------------------

The half circuit gives f = 1/(2 pi sqrt(Lodd Chalf)) with
1/Chalf = 1/C1 + 1/C2 + 1/Cc + 1/Cpar, where Cpar is the varactor, the fixed
0.3 pF and the band caps (an open switch leaves 29 and 55 fF of them). The
varactor's small-signal capacitance at 5 GHz is 92 fF at vtune 0.1 V and 308 fF
at 1.1 V (an .ac of the 50 um PMOS alone at typical, a single deck outside the benches). The tune bench
is the tune run at tt in ``.ci/run`` on commit 6529924, at code 10000.

.. list-table::
   :header-rows: 1

   * - Band
     - vtune (V)
     - Hand equation (GHz)
     - Tune bench (GHz)
     - Hand high by (%)
   * - 00
     - 0.1
     - 6.44
     - 5.63
     - 14
   * - 00
     - 1.1
     - 5.84
     - 5.08
     - 15
   * - 01
     - 0.1
     - 5.96
     - 5.22
     - 14
   * - 01
     - 1.1
     - 5.57
     - 4.83
     - 15
   * - 10
     - 0.1
     - 5.65
     - 4.92
     - 15
   * - 10
     - 1.1
     - 5.39
     - 4.63
     - 16
   * - 11
     - 0.1
     - 5.44
     - 4.71
     - 15
   * - 11
     - 1.1
     - 5.25
     - 4.48
     - 17

The hand equation runs 14 to 17% high. It leaves out the emitter's load from the
tail DAC's drains, the HBTs' own capacitances and, above all, the varactor under
a large swing: with about 0.5 V of RF across it, the gate spends part of each
cycle in inversion, so its mean capacitance is well above the small-signal value.
A half-circuit .ac with the HBT at 3 mA, which keeps everything but the large
swing (a single deck run while sizing the tank, not kept), was within 3% of the transistors. The model will need the varactor's
large-signal capacitance, or a fit from the transient, to meet the 1.5% agreement
row.

The drawn cells in the whole-circuit benches
--------------------------------------------

Magic writes every finger and unit of the drawn cells as a device of its own: 250 MOS in
the DAC and 110 MOS and 24 HBTs in the core, against 62 MOS, and 12 MOS and 4 HBTs, in
the schematics. The PSP evaluations set the cost of a whole-circuit step (with the
schematic DAC replaced by two current sources a 60 ns cal run took 0.53 ms of load time
an iteration against 0.82 ms), so with the extracted DAC one cal edge took 735 s of CPU.
``make extract`` now writes Magic's netlists with each group of parallel MOS with the same
nets and size merged into one instance with m (``layout/merge_parallel.py``; junction
areas kept in sum, HBTs, resistors, capacitors and wiring capacitance unchanged): 79
MOS in the DAC, 12 in the core. ``make extracted-check`` runs top and tank at the three
corners on the sign-off configuration with both cells extracted that way and no wire
estimate inside the core. A top run took about 70 s of CPU, as on the schematic.

Results of ``make extracted-check`` on commit cdcb938 (tank Q and resistance at the bases
at the highest and lowest edge; t90 from enable at code 10000, band 00, vtune 0.1 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank Q (highest, lowest edge)
     - Resistance at the bases (Ohm)
     - top: t90, base swing at 45 to 50 ns
   * - tt
     - 8.76, 8.76
     - 137, 301
     - did not start: 0.020 Vppd
   * - slow_cold
     - 8.60 to 8.94
     - 134, 289
     - 42.3 ns, 0.469 Vppd
   * - fast_hot
     - 8.34 to 8.82
     - 138, 309
     - did not start: no edge found

The schematic gives 169 Ohm at the highest edge at typical. The tank bench on the
extracted core at typical with some of Magic's capacitors left out (scratch copies of
its cells, the coupling capacitors always kept) shows where the highest edge's
resistance goes: with no capacitor to ground 179 Ohm, then with only the ones on x 161,
on the bases 168, on the emitters 176, on the coil ends 169 (and 150 MHz lower), on the
band nodes 176. With x's 45 fF to ground cut to 15 fF (about the 30 fF that the
extraction counts twice under each coupling cap, see signoff/pending) it gives 147 Ohm.

Start-up at fast_hot (top bench, scratch copies with the extracted core and schematic
DAC):

.. list-table::
   :header-rows: 1

   * - Change
     - t90 at fast_hot
   * - none
     - did not start
   * - band leg 20 units (typical: did not start; slow_cold 35.6 ns)
     - did not start
   * - band leg 30 units (typical 44.1 ns, slow_cold 32.1 ns)
     - did not start
   * - HBTs as the schematic's two Nx 6 a side
     - did not start
   * - coupling caps turned round, bottom plate on the base, and 30 fF of x's
       wiring moved there
     - did not start
   * - no wiring capacitance to ground on x
     - 44.0 ns
   * - no wiring capacitance to ground anywhere in the core
     - 21.2 ns
   * - no wiring capacitance at all in the core
     - 29.4 ns

So the drawn core does not start at its highest edge at typical and fast_hot: the
wiring to ground on x, on the bases and on the coil ends takes the start-up margin that
the schematic had, and more tail current does not buy it back at fast_hot. The
whole-circuit benches stay on the schematics with wire estimates (signoff/pending,
extracted_cells_in_benches) until the core's layout carries less capacitance on x and
the bases, or the tank is re-sized for it.

Tracking and the second threshold
---------------------------------

The detector's second threshold comes from the same followers and replica: the
replica's own 40 uA flows through 330 Ohm of rppd below its emitter (rep_upper), so
rep_lower sits 13 mV lower and its comparator trips 0.060 Vppd below the upper one.
One LSB moves the swing by 26 to 39 mV near 0.8 Vppd (design review, B5), so the dead
band is 1.5 to 2.3 LSB wide and one step from either threshold lands inside it. The
peak detector bench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Upper (Vppd)
     - Lower (Vppd)
   * - tt
     - 0.826
     - 0.766
   * - slow_cold
     - 0.786
     - 0.727
   * - fast_hot
     - 0.866
     - 0.806

``make tracking`` calibrates in band 00 at one vtune end, then ramps vtune to the
other end over 1.5 us through the bench's 1 kOhm and 20 pF while the logic tracks.
Results on commit 67f9a3e (the swing in 5 ns windows from 2 ns after cal_done,
schematic):

.. list-table::
   :header-rows: 1

   * - Corner, search at
     - Code found, code at the end, steps
     - Swing after cal_done (Vppd)
     - Varactor oxide peak (V)
     - CPU (s)
   * - tt, 0.1 V
     - 17, 0, 17
     - 0.759 to 0.809
     - 1.228
     - 1717
   * - tt, 1.1 V
     - 0, 16, 16
     - 0.704 to 0.759
     - 1.233
     - 1738
   * - slow_cold, 0.1 V
     - 16, 0, 16
     - 0.717 to 0.755
     - 1.265
     - 2015
   * - slow_cold, 1.1 V
     - 0, 14, 14
     - 0.667 to 0.734
     - 1.273
     - 2014
   * - fast_hot, 0.1 V
     - 17, 1, 1 up and 17 down
     - 0.764 to 0.862
     - 1.167
     - 1668
   * - fast_hot, 1.1 V
     - 1, 16, 17 up and 2 down
     - 0.740 to 0.844
     - 1.167
     - 1636

The tt and slow_cold runs ran the deck of commit d007a39 and the fast_hot runs that of
67f9a3e, which also prints the swing seen before each step. Every run stays within
0.64 to 0.96 Vppd, and cal_done stays high while the code moves. In the whole circuit
the comparators trip 4 to 6% below the block bench's thresholds (at fast_hot the
upper one at 0.818 to 0.828 Vppd against 0.866, the lower at 0.75 to 0.76 against
0.806); the cause was not measured. The second comparator adds 121 equations and
about 12% of CPU a time step to the cal runs, which KLU (same figures) takes back. The swing dips below the lower threshold by up to 0.06 Vppd while vtune
falls, because the ramp moves the swing by about one LSB in the 60 ns that a step
takes; a PLL moves vtune far more slowly. At the end of band 00's range the code
reaches 00000 at vtune 1.1 V (the search there ends at 00000 at tt and slow_cold and
at 00001 at fast_hot: the base and band legs, 3.49 mA, sit within one LSB of what
that point needs), so a tank whose swing drifts further would leave the
window there (the second tank's narrower bands, design review, Y2).

The cal bench's CPU time: both edges now search from enable (the lowest edge starts
in band 11, since the logic bench covers the band change) and read the swing from
412 to 422 ns, just after cal_done, instead of running to 440 and 480 ns. At tt on
commit 33c3024, three samples at once beside other runs, each edge took 338 to 349 s.

The shared bench fixture
------------------------

Top, tune, cal, cal_late, tracking and the model's edge runs share ``bench/fixture.sp``
(supplies, loop filter, clock, logic inputs, the circuit, its loads and the kick). In
its first cut every band bit rose at its band_time, after the operating point. The
tune bench then read 4.709 GHz at fast_hot at band 11, vtune 1.1 V, against 4.684 GHz
before (0.5% off, bands 01 to 11 only; CI run on commit 8c75b15 and ``signoff sim``
of tune at fast_hot on commit 4e641fa): the open band node's rest network, 20 kOhm
into 20 pF, was still settling. With the bits set from the operating point
(band_initial_bit) tune gives 4.684 GHz again, to the digit. The cal bench's lowest
edge is set the same way.

The model
---------

The model (``model/``, run by the ``model`` bench at each corner) solves the half
circuit for the frequency where its admittance at the base vanishes: the imaginary
part sets f and the real part the pair's fundamental transconductance. Every block
value is a block simulation at that corner (coil, C1, C2, the coupling cap, the HBTs
at several emitter currents, the DAC's output, the detector and buffer loads, and the
varactor branch with the band network at each DC voltage across it). Its phase noise
is the modified Leeson formula at every 0.1 V of vtune in every band, at the lowest
swing calibration and tracking may leave (0.64 Vppd), plus the tuning term. The
study that fixed its form, at tt on the branch that built it (``signoff sim`` of the
model bench, commits 7e962c8 to 50c577a):

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Choice
     - Measured against the transistors
   * - The varactor's large-signal admittance is its small-signal one averaged over
       the RF cycle with the weight 2 sin^2 theta (the describing function of a
       nonlinear capacitor).
     - Equal time at every phase was up to 2.2% off at band 00, vtune 0.1 V,
       1 Vppd; the weighted average is within 0.4% at all 16 edge points.
   * - The pair enters the frequency equation with its large-signal
       transconductance, solved from Re Y = 0 on the lower root.
     - The small-signal half circuit without it read 2.6 to 3.3% low.
   * - Amplitude V = k (I_tail - I_knee) R, k and I_knee fitted at the corner from
       the 16 edge transients.
     - A ratio alone read 11.6 to 29.5% off at the low codes; with the knee the fit
       is 6.5 to 17.6% off (the bench prints it). The amplitude feeds only the
       tracked-swing row and the curves, not the phase noise, which is read at
       0.64 Vppd by the code that gives it.
   * - The varactor noise is read with the tail off.
     - With en high the operating point did not converge at fast_hot (band 00,
       vtune 0.7 V and above, low codes). At tt the tail on adds 0.9 to 1.1 dB to the
       main varactor noise, so phase noise reads -107.05 instead of -107.62 dBc/Hz.

What failed on the way:

* An .ic on the bases did not ring the tank: a node held through the operating
  point is a DC state of the loop. Holding the coil ends apart does, because the
  coil's series loss then carries a DC current that rings the tank when released
  (0.53 Vppd at 2 ns, within 1% of the final swing by 6 ns).
* Read on the Leeson deck's circuit, the tuning term came out at -100.9 dBc/Hz,
  because that deck's vvar comes through an unfiltered 20 kOhm. The varactor noise
  is now read on ``bench/analog_top.sp`` with the IP's own bias block.
* Averaging the varactor inside the resonance search found false crossings (20%
  off). The varactor's amplitude is now iterated outside the search.
* The slope read 6 ns after the vtune step was 5% low, because x and the bases were
  still settling. It is read 12 ns after the step.
* Fifteen periods did not fit in 3.5 ns at 4.39 GHz (slow_cold, band 11); the
  windows hold 12 periods.

Figures of the model bench (commit 50c577a, ``signoff sim`` at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase noise (dBc/Hz)
     - Worst point, tank and tuning terms (dBc/Hz)
     - Edge error (%)
     - Tuning term (dBc/Hz)
     - Tracked swing (Vppd)
   * - tt
     - -107.62
     - band 00, 1.0 V: -112.63 and -109.27
     - 0.413
     - -109.27
     - 0.762 to 0.830
   * - slow_cold
     - -108.32
     - band 00, 1.0 V: -113.99 and -109.69
     - 0.388
     - -109.69
     - 0.761 to 0.830
   * - fast_hot
     - -106.82
     - band 00, 1.0 V: -111.35 and -108.71
     - 0.688
     - -108.71
     - 0.761 to 0.830

At the worst point (fast_hot) f is 5.46 GHz, Q 10.9, R 275 Ohm and F 2.19, and the
slope is 1.15 GHz/V at the lowest code there (0.68 Vppd); at the code that gives
0.8 Vppd it is 1.09 GHz/V and the point reads -109.1 dBc/Hz. The tuning term is the
larger at every worst point. In the four vtune-step runs the model's slope is 3 to
10% steeper than the transistors', so the tuning term leans pessimistic. With the
band bits swapped where the top level wires them to the core (the planted fault),
the edge error was 5.63% at tt, 5.90% at slow_cold and 5.56% at fast_hot.
Those runs tracked with the plan's nominal thresholds, 0.76 and 0.83 Vppd. The
detector's own are 0.766 and 0.826 Vppd at tt, 0.727 and 0.786 at slow_cold and 0.806
and 0.866 at fast_hot (peak detector bench), so the model now tracks with the widest
dead band that the two detector rows allow, 0.720 and 0.876 Vppd, at every corner. Its
edge transients run on the shared bench fixture: at tt on commit f9e999b (``signoff
sim``, thresholds of typical) it gave -107.62 dBc/Hz and 0.411%, as before.

CPU time
--------

CPU times of single runs, from the runs named beside them on this 8-core machine,
usually with other simulations running (user time of ngspice, or of the whole
``signoff sim`` where it says so).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time a run
     - Source
   * - top
     - 58 to 62 s (whole ``signoff sim``)
     - tt, commit fdbdbb3
   * - tune
     - about 5 min (eight transients in one run)
     - tt, earlier runs
   * - cal, each band edge (KLU, two comparators, 422 ns)
     - 317 to 390 s
     - the CI run on commit 0394e1b
   * - model, each corner
     - 250 to 275 s of ngspice (three block decks, 20 transients, two .noise decks)
     - the CI run on commit 0394e1b
   * - tracking (``make tracking``), each run
     - 1636 to 2015 s (one 2.13 us transient)
     - commits d007a39 and 67f9a3e
   * - cal, each band edge (trap)
     - 312 to 370 s
     - ``signoff sim`` at the three corners at once, commit dc83e35
   * - cal, each band edge (gear, before)
     - 357 to 565 s
     - the 18 cal runs of the CI run on commit 7da5fde, a loaded machine
   * - cal, each band edge, 10 samples at slow_cold
     - 385 to 438 s
     - ``make cal-mismatch`` on commit 158bc0d, three samples at a time
   * - leeson (replaced by the model), each corner
     - 247 to 258 s, and 3 s for its .noise deck
     - ``make leeson`` on commit 3811cd5
   * - stress
     - 322 to 509 s (7 to 13 transients; whole ``signoff sim``)
     - the three corners and the four crossings, commits de12c67 and b32f927
   * - tuning_noise
     - about 100 s (44 .ac, six .noise, four transients)
     - tt, commit ce847bb
   * - bias
     - 2.9 s a mismatch sample, 90 samples in CI
     - a run of the bias bench on commit 276cb0c
   * - comparator, peak_detector, tank
     - 21 s, 39 s, 1.4 s
     - tt, earlier runs
   * - leeson (``make leeson``, replaced by the model), each corner
     - 247 to 258 s (.ac and 16 transients), 3 s (.noise)
     - three corners, commit 3811cd5
   * - DAC bench (core.toml)
     - 1.5 to 4.4 s
     - three corners, the DAC's own runs
   * - swing_drift (``make swing-drift``, outside CI), each corner
     - 1113 to 1235 s (eight 146 ns transients, whole ``signoff sim``)
     - three corners, commit 6a8fabe, two runs at a time
   * - cal_late (``make cal-late``, outside CI)
     - 3710 s (one 5.2 us transient)
     - tt, commit a8a6e81

``.ci/run`` on a clean clone of commit 0394e1b (the model, the logic bench, reset test
and flow, tracking with the second comparator), with an empty HOME and nothing else
running, exited 0 after 29.4 minutes of wall time and 171 CPU minutes (10196 s user,
53 s system), both configurations ``SIGNOFF OPEN`` with every failure on the pending
list. Its parts:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU time
   * - cal, 18 runs (two band edges, three samples, three corners)
     - 317 to 390 s a run, 104.6 minutes in all
   * - model, each corner
     - 265, 275 and 250 s of ngspice (tt, slow_cold, fast_hot), its 16 edge and 4
       slope transients two at a time
   * - model's planted fault, three corners
     - about 13 minutes
   * - flow (OpenROAD, slow and fast)
     - 67 s, 74 s of wall time
   * - sar_bench, sar_reset and the logic fault
     - about 3 minutes, most of it Verilator's build
   * - stress, tune, top and its fault, bias, the block benches, core.toml
     - the remaining 45 minutes or so

The spec checks took 1384 s of wall time and the three faults, run at once, 346 s.
The run before it, on commit 8c75b15 with the model's transients one at a time, took
32.2 minutes and 168 CPU minutes: the model's fault ran its three corners two at a
time for 9.3 minutes. Against the run on commit c6f263b below, the cal runs save 18
CPU minutes (one fewer band change, a shorter window and KLU, less the second
comparator's 12%) and the tuning_noise bench's 7 went into the model.

``.ci/run`` on a clean clone of commit c6f263b (trap at 4 ps in stress, tune and
tuning_noise too), with an empty HOME and nothing else running, exited 0 after 25.8
minutes of wall time and 166 CPU minutes (9938 s user, 40 s system), both
configurations ``SIGNOFF OPEN`` with every failure on the pending list. The 18 cal runs
took 318 to 480 s of CPU each (123 minutes); wall times of single runs: stress 211 to
244 s a corner, tune 191 to 242 s, tuning_noise 122 to 157 s, top 72 to 82 s. The
longest run is at the 8 CPU minutes a run may take, and 14 of the 180 CPU minutes are
left (pending, ci_time). The earlier run on commit 384adfc follows.

``.ci/run`` on a clean clone of commit 384adfc (trap in the cal deck, rest level 0.6 of
vdd), with an empty HOME and nothing else running, exited 0 after 32.6 minutes of wall
time and 195 CPU minutes (11658 s user, 44 s system). core.toml and forgeclapp.toml
both ended ``SIGNOFF OPEN`` with every failure on the pending list. With eight runs at
once the 18 cal runs took 332 to 494 s of CPU each, 121 minutes in all, about a fifth
more than the same runs three at a time. Wall times of the other long runs, each one
ngspice thread: stress 483 to 611 s a corner, tune 350 to 401 s, tuning_noise 265 to
314 s, top 74 to 84 s. The whole run, the longest cal run and stress at fast_hot are
above the 180 CPU minutes and the 8 CPU minutes a run that CI may take (pending,
ci_time).

``.ci/run`` on a clean clone of commit 7da5fde (the repaired tank), with an empty
HOME, exited 0 after 37.0 minutes of wall time and 205 CPU minutes (12261 s user,
44 s system). core.toml and forgeclapp.toml both ended ``SIGNOFF OPEN`` with every
failure on the pending list. Two stress runs of ``make crossings`` ran beside it
the whole time, one of them stalled, so the machine had ten busy processes on eight
cores. The 18 cal runs took 357 to 565 s of CPU each, 135 minutes in all: the
highest edge now runs longer than before, and the longest run is above the 8 CPU
minutes a CI run may take. The whole run is above the 180 CPU minutes that CI may
take and the 30 minutes it aims at. Both are on the pending list (ci_time).

The earlier run on commit 5c75dbd (the landed tank) follows for comparison. ``.ci/run`` on a clean clone of commit 5c75dbd, with an empty HOME, took 24.1
minutes of wall time and 152 CPU minutes (9098 s user, 36 s system), of which the 18
cal runs took 108. It ended ``SIGNOFF PASS`` for core.toml and ``SIGNOFF OPEN`` for
forgeclapp.toml with every failure on the pending list, and the same table to the
digit as the run on commit e1d2900 (24.9 minutes, 158 CPU minutes). The longest
ngspice runs were the cal runs, at most 6.7 CPU minutes there (7.2 on e1d2900); the tune bench's runs take about 5. A
2-core machine would need about 80 minutes.

The second tank
---------------

The first tank started with little margin on the schematic and not at all when drawn,
and its phase-noise estimate missed -110 dBc/Hz. The second tank was sized from the
measurements below, all .ac runs of the core, coil and DAC with the tail off (the tank
bench's circuit) or with the tail on at code 10000 (the start-up margin's reading:
the pair's negative conductance over the tank's own, both where the tail-on
susceptance rises through zero). They were made with a scratch script that rewrites
clapp_core and the coil for each variant, at tt unless a corner is named. The script
was not kept; every run is one .ac deck of a few seconds. "T" in the tables is a
screening figure only: the Leeson tank term at 0.64 Vppd from the tank bench's R, Q
and f, with F taken as 2.2 at 85 C at every corner. The model bench gives the real
figure.

Where the first tank's conductance and capacitance sit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Highest band edge (band 00, vtune 0.1 V), first tank:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Variant
     - Result
   * - As built (no wire estimate on x)
     - 5.635 GHz, R 172 Ohm, Q 10.2
   * - Coil loss halved, a hundredth
     - R 314 and 942 Ohm: the coil carries 4.8 of the 5.8 mS
   * - Coil-end voltage over base voltage (differential)
     - 3.69 (1.95 at the lowest edge)
   * - Capacitance at the bases with the series branch cut off, per side
     - 492 fF: C1 and C2 in series 423, HBTs 42, DAC drains 39
   * - With the coupling caps and x (varactor, band bank and coil cut off)
     - 661 fF: x adds 170 fF (plate network, wells, switch sources)
   * - Capacitance that the branch resonates with, from the coil-end ratio
     - 1.25 pF a side, so the coil ends' own load stands for about 0.6 pF of it
   * - Band bank removed, fixed cap grown to stay near 5.7 GHz
     - R 539 Ohm, margin 4.1 (5.68 GHz)

So the review's 1.3 pF a side is real, but it is not at the bases. Most of it is the
open band bank: each open band cap in series with its switch's drain and its
varactor's well hangs about 150 fF from each coil end to ground, and the coil's end
swings 3.7 times the base. The coil current that charges it is what loses in the
coil's series resistance.

Second, the capacitors' own loss. cap_rfcmim carries a series resistance (0.48 Ohm of
feed plus a skin term that grows with the plate's side) and the bottom plate's
substrate network. With the band bank removed, bare cap_cmim in place of every
cap_rfcmim raised R from 189 to 279 Ohm and Q from 11.1 to 14.8. The same plates as
two, four and nine cells each gave R 219, 232 and 231 Ohm and Q 12.8, 13.6 and 14.1,
so the second tank draws C1, C2, the coupling and the fixed cap as cells of 31.6 um at
most.

Smaller shares, each measured by removing it alone (band bank removed, 5.72 GHz, R 189
Ohm): the 2 kOhm varactor return 6% of the conductance, the wells 4%, the DAC drains
6%, the 8 kOhm base bias and the emitter bleed under 2% each.

The pair's side
~~~~~~~~~~~~~~~

The margin grows slowly with the tail current: 1.07, 1.20, 1.30 and 1.37 at codes 8,
16, 24 and 31 on one candidate, so the pair sits near its capacitive bound and the
current is not the lever. Nx 8 and 16 a side moved it by 0.05 or less, C1 larger than
C2 or smaller by 0.01 to 0.07. What moves it is the resistance at the tail-on
crossing, which is why every variant trades margin against the tank term: 50 fF more
on each x, base or coil end cost 0.08 to 0.10 of margin and 7% of R (and the coil end
also 3.5% of frequency).

Band switching
~~~~~~~~~~~~~~

The band bank has to cover about 4.5 to 5.65 GHz with the rows met at every corner and
capacitor crossing, and its switches set the limit. Opening them leaves their drain
junctions on the bank's nodes, which costs margin in band 00; closing them puts their
on-resistance in the branch, which costs Q in bands 10 and 11. The switch's figure of
merit (100 um: 7.9 Ohm on, 51 fF off at 0.72 V) fixes the trade. Every arrangement
tried, each centred on the same span, lands on the same line:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Band switching (coil 2.83 nH unless named)
     - Least margin
     - Worst T (dBc/Hz)
     - Least Q
     - R (Ohm)
   * - First tank, as built (4.71 nH)
     - 1.45
     - -110.5
     - 9.1
     - 168 to 338
   * - Series bank, chosen size (86 and 172 um)
     - 1.56
     - -111.6
     - 10.2
     - 214 to 311
   * - Series bank, switches 1.2 times as wide
     - 1.43
     - -112.1
     - 10.3
     - 191 to 291
   * - Series bank, coil 3.30 nH, switches wider than the chosen
     - 1.01 to 1.07
     - -112.5 to -112.7
     - 10.2 to 10.3
     - 118 to 264
   * - Coil-end caps switched to ground
     - 1.72
     - -110.5
     - 10.0
     - 230 to 429
   * - Series bank for band0, coil-end bank for band1
     - 1.50
     - -111.6
     - 10.1
     - 196 to 352
   * - Series bank with gate resistors on the switches, band caps grown back
     - 1.16 to 1.73
     - -110.4 to -111.3
     - 9.8 to 10.5
     - 150 to 386
   * - Series bank with the switch body on x (an isolated well, 1 fF/um to ground)
     - 1.13
     - -112.7
     - 9.6
     - 177 to 243

Other arrangements did not reach the span. Capacitance switched at x (0.6 pF) moved
5.68 to 4.77 GHz only by dragging R from 539 to 220 Ohm and the margin from 4.1 to 1.2,
because the series branch, not the base, sets the frequency. 2 pF more on each emitter
moved it 7%. A switched part of the coupling cap moved it 7%. PMOS switches in an
n-well on a 1.1 V node left Q at 7.5 in the lower bands. The plan's offset-biased
varactor sections do not work with this varactor: with S/D tied to the body, a section
biased 0.55 V up passes into inversion at the low end of the tune range and its
frequency turns round, and at 0.35 V the bands shrink without a flatter slope.

The small-signal slope of the chosen tank peaks at 1.08 GHz/V in band 00 (1.29 on the
first), because the varactor's C-V transition lies between vtune 0.5 and 1.1 V: with x
at 0.15 V the low half of the tune range sits on the depletion floor. That is the
tuning term's limit on this varactor and bias, and it is recorded with the phase-noise
row.

The chosen second tank
~~~~~~~~~~~~~~~~~~~~~~

Coil 2.83 nH (Q 15 at 5 GHz), C1 and C2 four 12.5 um cells a side each (0.94 pF), the
coupling cap four 31.6 um cells (6 pF), the fixed cap two 10.8 um cells (0.35 pF), the
varactor 140 um, band0 0.32 pF with a 25 um varactor and an 86 um switch, band1 0.65 pF
with a 65 um varactor and a 172 um switch. The tail DAC's band leg went from ten units
to two: band 00's resistance is now 0.89 of band 01's, not 0.67, and ten units drove
band 00 at vtune 1.1 V past 1.3 Vppd at the first code, where the LO buffer's pair
stopped the tune run (timestep too small in its HBT).

Tank bench figures of the chosen tank (all eight band edges):

.. list-table::
   :header-rows: 1

   * - Corner
     - f (GHz)
     - R (Ohm)
     - Q
     - Margin, tank bench (code 10000)
   * - tt
     - 4.56 to 5.66
     - 214 to 311
     - 10.2 to 13.0
     - 1.56 to 2.22
   * - slow_cold
     - 4.50 to 5.56
     - 210 to 302
     - 10.1 to 13.0
     - 1.75 to 2.39
   * - fast_hot
     - 4.63 to 5.77
     - 219 to 321
     - 10.2 to 12.8
     - 1.39 to 2.06

The LO buffer at the first code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 85 C, 1.57 V with wcs passives the stress run stopped with 'timestep too small' in
the LO buffer's HBT at the first code, its base 0.65 V above its collector. The pair's
bases sat on the tank's bases, 50 mV below vcc, so the base rose above the collector by
about the amplitude a side plus the load's drop: 0.43 to 0.50 V already at 0.64 Vppd and
0.73 to 0.80 V at 1.7 Vppd. A cascode puts the collectors lower still, and degeneration
leaves a fully switched pair's levels where they are. The pair now takes the swing
through 8.3 fF coupling caps, which with its own input pass 0.42 to 0.44 of it, and its
bases sit 0.33 V below vcc from a replica leg of the same resistor and mirror type as
its loads and tail, so the drop tracks the collectors' over the corners. The largest
first-code swing found was 1.39 Vppd (ss, bcs passives, band 00, vtune 1.1 V, first
tank), so the block bench drives 1.7 Vppd. The pair's base then sits at most 0.24 V
above its collector at the corners and 0.28 V at the crossings (the row
``buffer_saturation``), and the LO port still gets 0.344 V or more at 0.64 Vppd. The
buffer also loads the tank less than before: 4.5 to 5.3 fF and 15 to 18 uS at 0.8 Vppd
against 6.2 to 8.0 fF and 20 to 44 uS (block bench at the corners and crossings, buffer
branch, commit d70a418). Lowering the bias was the one change that cut the forward
bias at almost no cost in LO swing; the tail's headroom at slow_cold limits it.

With the buffer cured, the same crossing still stops at the first code, now at 13.5 ns
with trouble at node band0. Numerical options (trap, maxord 2, rshunt, trtol,
reltol 1e-4, self-heating off) did not move it. With the two rppd from vvar to x
replaced by ideal 2 kOhm resistors the run finishes under three solver settings and meets
its rows (swing 1.015 Vppd, junction 0.174 V, oxide 1.413 V), so the stop looks like the
kit's rppd model at x, which swings from -0.18 to 0.47 V there. This is not pinned down
and stays on the pending list with the crossings.

The second drawing
~~~~~~~~~~~~~~~~~~

``layout/draw.py`` draws the second core from its netlist (doc/clapp_core.rst has the
drawing). DRC and LVS are clean and the layout fault is still caught
(``signoff run signoff/core.toml``, layout branch, commit 89661fe). Wiring
capacitance to ground, extracted (``make node-capacitance``, layout/node_capacitance.py):

.. list-table::
   :header-rows: 1

   * - Node
     - To ground (fF)
     - Of it, the kit cells' own edges and plates (fF)
     - First drawing (fF)
   * - x
     - 60.3
     - 54.6 (four Cc cells 12.2 each, two Cf cells 2.9 each)
     - 45.0
   * - base
     - 29.1
     - about 29
     - 26.8
   * - coil end
     - 29.1
     - 8.9
     - 17.8
   * - emitter (printed, not held)
     - 55.6
     - 22.7
     - 30.2

The review's 95 fF on x and 62 fF on each base were the sum of every wiring
capacitor on the net: to ground and to the other nets (band nodes, coil end, base and
emitter). The script prints both, and the 30 fF of the plan is held to ground alone.
x's figure is almost all Magic's count of the coupling and fixed caps' bottom plates,
which the kit's cap_rfcmim model already holds as its Cox (the 'tool:' row on the
pending list), and it grows with the number of cells: one 63.2 um cell would put 38.1
fF on x and 9.6 fF on the base, four 31.6 um cells 48.8 and 20.1. The split into four
cells stays, because one cell's series resistance costs more than its plate.

What failed on the way to the drawing:

* DRC LU.a: the main varactor's one n-well tap was more than 20 um from its far end.
  A varactor wider than 18 um now has a tap at each end.
* LVS open: the wider capacitor rows moved the outer vss line, and the rest filter's
  bottom plates no longer reached it. A Metal5 link now joins them.
* Narrowing the base strips away from the emitter's Metal5 raised base-to-ground by
  2.3 fF, because that metal had been shielding them. The emitter's Metal5 now runs
  under the base line instead (its coupling only adds to C1).
* A tower of vias on each base saved 1.4 fF, because the tower's own Metal1 carried
  the load; small via stacks saved 5.3 fF.
* With a one-cell Cc (a trial netlist) the outer vss line, placed from Cc's width, ran
  through band0's group and shorted cp to vss. One function now places the bank and
  sets the outer edge from it.
* Narrowing the coil end's exit to 3 um saved 0.5 fF but put about 0.06 Ohm in the
  coil's full series path; it was undone. No route that carries tank current is
  narrowed for the extraction's sake.

Tank bench, both cells extracted (``signoff sim signoff/core.toml tank``, commit
89661fe), against the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Highest edge, extracted (GHz, Ohm)
     - Schematic
     - Lowest edge Q, extracted
     - Schematic
   * - tt
     - 5.338, 177
     - 5.670, 217
     - 9.88
     - 10.21
   * - slow_cold
     - 5.256, 175
     - 5.571, 212
     - 9.72
     - 10.07
   * - fast_hot
     - 5.426, 179
     - 5.779, 222
     - 9.93
     - 10.24

The extraction lowers the highest edge by 6%. The start-up margin with both cells
extracted (the ``startup_margin`` bench with the drawn cells, former LO buffer) is
1.212 at tt, 1.347 at slow_cold and 1.103 at fast_hot, against 1.469, 1.620 and 1.348
on the schematic; with x's double-counted plates taken off a copy of the netlist it is
1.337, 1.482 and 1.220. A scratch study that puts the drawing's node loads on the
schematic and centres the bands again for them found at most 1.31 at tt on the tank
bench, with Q under 10 in the lower bands, so the drawn core cannot meet the 1.3 row at
fast_hot with this band switching. The whole-circuit benches stay on the schematic
(pending list).

CPU time with the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run one ``signoff sim --samples 0``, user and system time, on the first drawing
(extract branch, commit 28f946d; the machine's load from other runs 3 to 10):

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic (s), tt / slow_cold / fast_hot
     - Extracted (s)
   * - cal, both edges
     - 724 / 801 / 726
     - 753 / 855 / 662
   * - top
     - 88 / 78 / 70
     - 94 / 83 / 83
   * - tune
     - 243 / 249 / 202
     - 242 / 256 / 206
   * - stress
     - 263 / 264 / 248
     - 327 / 325 / 326

The extracted cells cost about what the schematic does per transient; stress ran 2 to 3
more transients because that core did not reach 1.0 Vppd. Scaled to the CI run on
commit 0394e1b, a CI with every whole-circuit bench on the drawn cells would take about
181 to 184 CPU minutes and 31 to 32 minutes on 8 cores, so the cal bench (the longest
run) and the model's planted fault would have to shrink first. The model bench cannot
yet run on an extracted core: its noise reader groups the HBTs by instance name. Its
block decks now pick parts by their nets (this issue), which an extracted core passes
(tests/test_model.py).

``make extracted-check`` on commit 5d3d736 (top and tank with both drawn cells
extracted, parallel fingers merged, no wire estimate inside the core; top at code
10000, band 00, vtune 0.1 V): the second drawing starts at every corner, which the first
did not at tt and fast_hot, but slowly. t90 is 20.4 ns at slow_cold (the startup row's
corner) and 34.0 ns at tt, and the swing at the end of the run is 0.56, 0.50 and 0.12
Vppd at slow_cold, tt and fast_hot (LO 0.37, 0.33 and 0.08 V), against 0.96 Vppd on the
schematic at tt. At fast_hot the oscillation is still growing when the run ends, so
``oscillates`` would miss there on the drawn core.

Calibration over mismatch and tracking on the second tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cal-mismatch`` on commit 12faa99 (the netlists of ffb1045; ten fixed-seed samples
at slow_cold, both band edges): swing after calibration 0.699 to 0.786 Vppd, mean
0.736, sigma 0.0227 V, inside 0.64 to 0.96.

``make tracking`` on the same commit (calibration in band 00 at one vtune end, then
vtune ramped to the other over 1.5 us while the logic tracks; 2000 to 2360 CPU seconds
a run):

.. list-table::
   :header-rows: 1

   * - Corner, search at
     - Code at cal_done, at the end
     - Swing after cal_done (Vppd)
     - Varactor oxide peak (V)
   * - tt, 0.1 V
     - 17, 6
     - 0.762 to 0.815
     - 1.123
   * - tt, 1.1 V
     - 6, 16
     - 0.722 to 0.787
     - 1.146
   * - slow_cold, 0.1 V
     - 16, 5
     - 0.723 to 0.769
     - 1.158
   * - slow_cold, 1.1 V
     - 5, 14
     - 0.682 to 0.736
     - 1.178
   * - fast_hot, 0.1 V
     - 18, 7
     - 0.803 to 0.867
     - 1.059
   * - fast_hot, 1.1 V
     - 7, 18
     - 0.760 to 0.831
     - 1.082

``make crossings`` was not rerun on the second tank.

CI time on the second tank
~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of aa7d9c1, idle 8-core machine: exit 0, 32.2 minutes and
192 CPU minutes, over the 30 minutes and 180 CPU minutes of the budget. CPU by bench
(ngspice user and system time from the runs' own .time files): cal 109.5 minutes (18
band edges, longest 395 s), model 16.5, the model's planted fault 15.0, the flow 1.3;
the rest (block benches, top, tune, stress, start-up margin, LO buffer, core.toml) about
50. The run on a503d4c took 42.4 minutes and 223 CPU minutes while four tracking runs
shared the machine for its first 20 minutes, its longest cal edge 478 s.
