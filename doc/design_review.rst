Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases came from a later reading
of the plan. Each finding below has its failing case, its severity, the fix and
the test or run that covers it. Where that test belongs to later work, the line
says that it has not been run yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Tail legs switched at their gates share several pF onto vbn, which only the
       20 uA master restores, and an NMOS passing vbn from a 1.14 V gate does not
       turn on when cold.
     - blocking
     - Leg gates stay on the decoupled vbn, each half-leg is switched in its source
       (drop 19 mV by design), and the master runs before en.
     - top bench, ``startup`` row at slow_cold and ``vbn_dip_mv``. With charge
       dummies on the legs the dip is 9.0 mV at tt and 12.4 mV at slow_cold, and t90
       is 25.3 ns at slow_cold (``.ci/run`` on commit 6529924, schematic).
   * - R2
     - A PMOS-input StrongARM at the follower level of 0.53 to 0.87 V has no
       overdrive at vdd 1.14 V and 85 C, so it does not resolve.
     - serious
     - The detector outputs sit at 0.25 to 0.6 V by their divider taps.
     - comparator bench, ``comparator_resolve`` at typical and
       ``comparator_resolve_crossings`` at vdd 1.14 V on every corner.
   * - R3
     - A 4.6 to 5.55 GHz plan falls inside 4.8 to 5.3 GHz once MIM caps move by 10%.
     - blocking
     - Wider typical span with overlapping bands.
     - tune bench at every corner (coverage rows): 4.34 to 5.79 GHz over the corners,
       least overlap 47 MHz (``.ci/run``, schematic). The extracted core is not built yet, and the
       passives-against-transistors crossings have not been run.
   * - R4
     - A single-ended frequency equation without the coupling cap sizes the tank
       1.41 times too high.
     - serious
     - Half-circuit equation with Lodd = Ldiff/2 and every series capacitor.
     - tune bench against the half-circuit equation in the design notes.
       ``model_agreement`` waits for the model, which is not built yet.
   * - R5
     - A port named en for both the enable and an emitter ties an emitter to the
       enable.
     - minor
     - Emitter ports are emp and emn.
     - top bench prints ``balance`` (bp against bn swing) and ``common_ratio``.
   * - R6
     - Calibrating only at the lowest band edge hides the current that the highest
       edge needs.
     - serious
     - cal calibrates at both band edges in one run, top and startup run at the
       highest edge.
     - cal bench prints every figure and the final code for both edges: codes 18 to
       22 at the highest edge and 7 to 8 at the lowest over the corners and samples
       (``.ci/run``), so neither end of the DAC is reached.
   * - R7
     - The swing-accuracy sum reached 22% against 20%.
     - serious
     - Threshold half an LSB high, four-device followers and replica, bleed below a
       tenth of the sink.
     - ``cal_swing`` with three mismatch samples at every corner: 0.717 to
       0.832 Vppd (``.ci/run``, schematic). The rppd bcs at -40 C crossing has not been run.
   * - R8
     - Phase noise had no margin with tank Q near 9 and unfiltered tail noise.
     - serious
     - Varactor and band switch Q of at least 13 to 20, vbn filtered.
     - ``phase_noise`` needs the model, which is not built yet. The tank bench gives a
       Q of 13.58 and 10.51 at the two band edges at typical and at least 10.08 at
       every corner (``tank_q`` row, schematic).
   * - R9
     - CI time had no margin.
     - serious
     - Three mismatch samples a corner, faults aimed at the top bench, explicit step
       caps.
     - CPU time of each bench at typical in the design notes. ``.ci/run``
       took 27.1 minutes on 8 cores (138 CPU minutes), within the 30-minute aim
       there. A 2-core machine would take over an hour, mostly in the
       nine calibration runs.
   * - R10
     - A reference that arrives after en ends the search at 11111 with cal_done high.
     - serious
     - bias_ok joins en through the synchroniser, and the search waits 96 cycles
       after a late bias_ok.
     - ``make cal-late``: iref 100 ns after en, at typical, outside CI. cal_done
       comes 117 cycles after bias_ok at code 20 and 0.779 Vppd, as in the normal
       case (design notes). On the repaired tank (commit a8a6e81): 117.0 cycles,
       code 17, 0.753 Vppd.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With a coil without coupling and vtune grounded at RF, the in-phase mode has
       the same loss and gain as the differential one and can win.
     - serious
     - The coil halves are coupled (k = 0.5), so the in-phase mode sees L - M, a third
       of L + M, and sits far above the band. A 50 Ohm rppd feeds the centre tap.
     - top bench with the loop filter's 20 pF at the vtune pin prints
       ``common_ratio``, the in-phase base swing over the differential one.
   * - S2
     - Noise on the varactor bias and its resistors modulates the frequency and is
       missing from a Leeson estimate.
     - serious
     - vvar is decoupled by 40 pF of gate (a 440 kHz corner) and the varactor bias
       resistors are 6.5 kOhm, a compromise with the tank Q at the lowest band edge.
     - The model term K^2 Sv / (2 df^2) waits for the model, not built yet.
   * - S3
     - A reference that comes after en can start the search before vbn has settled.
     - serious
     - bias_ok rises only once the filtered vbn carries 20 uA against 18 uA from the
       unfiltered master. That proved loose (vbn 4.4% low), so cal_sar also waits 96
       cycles after a late bias_ok.
     - ``make cal-late``, at typical, outside CI: code 20 and 0.779 Vppd, with vbn
       0.7 mV from its final value at cal_done; on the repaired tank (commit
       a8a6e81) code 17, 0.753 Vppd and 0.72 mV.
   * - S4
     - A band change after calibration keeps the old code.
     - serious
     - cal_sar synchronises the band bits and restarts the search on a change.
     - The cal bench changes band after the first calibration and reads the second
       one.
   * - S5
     - A phase noise row at a nominal 0.8 Vpp hides the loss at the lowest swing that
       calibration may leave.
     - serious
     - The model must use 0.64 Vpp and the matching tail current at every band edge.
     - Waits for the model, not built yet.
   * - S6
     - A threshold of a fixed current times an rppd moves with the full 10% of sheet
       resistance.
     - serious
     - The followers are AC-coupled and biased from taps of one matched rppd divider
       on vcc, so the threshold is a resistor ratio times vcc.
     - peak detector block bench and ``cal_swing`` at every corner.

Review of the first circuit as built
------------------------------------

The first complete circuit was reviewed by reading its netlists, benches and logic
and by probing its waveforms at typical, and the repair plan was read once more.
V1 to V5, V9 and V10 were handled with the repaired tank, V6 to V8 with the
calibration logic and its tracking. Figures are from the whole ``signoff run
signoff/forgeclapp.toml`` on commit f8bea5b (schematic) unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The vvar decap had its gate on vcc and its drain on vvar, so vvar saw about
       81 fF and 12.5 nV/rtHz at 1 MHz.
     - blocking
     - Fixed: 250 kOhm of rhigh and 40 pF of MIM to vss, a 16 kHz corner.
     - ``tuning_noise`` bench, which reads the noise across the varactors with vtune
       from a noiseless source: 3.9 nV/rtHz across the main varactors at 1 MHz at
       typical, most of it from their 2 kOhm return (whole run on commit f8bea5b).
   * - V2
     - Tuning slope times the noise at the varactors gives about -103 dBc/Hz at
       1 MHz.
     - blocking
     - Partly fixed. Varactor wells on x with a 2 kOhm return, each band step a fixed
       cap and a switched varactor, and a 20 kOhm rest path with a decoupled rest
       node for the open band nodes, whose varactors tune too. -111.2 dBc/Hz at
       typical and -110.8 at fast_hot with the band nodes counted; four attempts are
       in the design notes.
     - Project row ``tuning_noise``, at most -114 dBc/Hz at every corner: missed, on
       the pending list.
   * - V3
     - The varactor n-wells sit on the coil ends and are forward-biased by the
       swing.
     - blocking
     - Fixed: the wells sit on x at vvar (0.15 V), the open band nodes rest at 0.8 V,
       and the benches carry the kit's n-well diodes.
     - Project row ``junction_forward`` (stress bench, at least 1.0 Vppd at both vtune
       ends of band 00 and 11, and the first code at band 00, vtune 1.1 V): 0.229 V
       at slow_cold against 0.3 (whole run on commit f8bea5b).
   * - V4
     - Open band-switch drains held at vdd reach 1.75 V against a 0 V gate; the
       varactor oxide reaches 1.44 V at 1.2 Vppd.
     - serious
     - Fixed: open band nodes rest at 0.8 V through 20 kOhm from a PMOS that the band
       bit opens.
     - Project row ``oxide_stress`` (stress bench): 1.456 V at tt against 1.5, the
       first code included (whole run on commit f8bea5b).
   * - V5
     - The tank caps are bare cap_cmim.
     - blocking at extraction
     - Fixed in the netlist: cap_rfcmim for C1, C2, the coupling and fixed caps, route
       estimates, n-well diodes. The core is drawn and passes DRC and LVS
       (core.toml). The extraction lowers the highest edge's resistance at the bases
       from 169 to 138 Ohm and t90 at slow_cold goes to 37.4 ns, and the extracted
       DAC makes a cal run too long for CI, so the whole-circuit benches still
       simulate both cells' schematics (pending list).
     - ``tank_q`` (schematic) and ``tank_q_extracted`` (core.toml): both missed at the
       lowest edge, on the pending list; coverage rows met on the schematic.
   * - V9
     - bias_ok compares 20 uA with 18 uA; one part in 300 never calibrates.
     - serious
     - Fixed: 8 um long matched devices at a 0.925 ratio, and a reference-present
       detector ANDed in, so bias_ok still stays low with no reference; it rises
       with vbn 3.4 to 3.5% low.
     - ``make bias-mismatch``, 200 samples a corner: mean over sigma of the margin
       13.0 (tt), 14.5 (slow_cold), 11.1 (fast_hot); project row
       ``bias_ok_margin``, sigma over mean of 30 samples at most 0.2 at every
       corner.
   * - V10
     - The tank's own Leeson term at the lowest edge is about -111 dBc/Hz at
       0.64 Vppd, leaving no room for tuning noise.
     - blocking
     - Not fixed. The recorded estimate (``make leeson``: tank term with F from the
       HBTs' .noise, plus the tuning term) misses -110 dBc/Hz at every one of the
       24 edges and corners, worst -107.6 at fast_hot, band 10, vtune 1.1 V (design
       notes).
     - Recorded estimate in the design notes, and now the model's ``phase_noise``
       row at every corner (pending list).
   * - V6
     - The calibrated swing holds only at the vtune where the search ran: code 20,
       band 00 gives 0.81 Vppd at vtune 0.1 V and 1.20 Vppd at 1.1 V.
     - blocking in the application
     - Tracking after cal_done with a dead band: a second threshold (rep_lower,
       330 Ohm under the replica's emitter, a second comparator), and the code steps
       one LSB down while the swing is above the upper threshold (0.826 Vppd at
       typical) and one up while it is below the lower one (0.766 Vppd), at most once
       in three cycles.
     - Logic bench (``sar_bench``): tracking both ways at both band edges and the
       code still for 2 us inside the dead band. Model row ``tracked_swing`` at every
       corner. ``make tracking`` at transistor level (design notes).
   * - V7
     - cal_en rising after enable: the search has already run against code_in and
       its code is used at once with cal_done high.
     - serious
     - cal_en low clears the search at once, its rise passes a synchroniser and
       starts a fresh search, and cal_done is low while cal_en is low.
     - Logic bench cases: cal_en rising 3 us after enable, toggled mid-search, and
       falling after done.
   * - V8
     - cal_sar has no reset, so the settle counter can hold the search for up to 127
       cycles and done can start high.
     - serious
     - en low resets every register at once; its rise reaches the logic through a
       two-stage synchroniser. The settle wait is armed only from the second cycle
       after reset, so that the two synchronisers leaving reset one edge apart cannot
       arm it with the reference already present.
     - Icarus reset test (``sar_reset``, every output bit from the fall of en on);
       logic bench cases with en toggled mid-search and a 5 ns glitch after done.

Review of the repair plan
-------------------------

The repairs above, as planned, were read by one more reviewer with only the
specification, the plan and these findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Tracking with one threshold has no dead band, so the code would toggle by one
       LSB near 1 MHz for as long as the part runs.
     - serious
     - Two thresholds from the same followers and replica, 0.06 Vppd apart at
       typical, which is 1.5 to 2.3 LSB of swing (one LSB moves the swing 26 to
       39 mV near 0.8 Vppd, B5).
     - Logic bench: the code holds still for 2 us after every cal_done.
       Peak detector bench: rows ``detector_threshold_upper`` and
       ``detector_threshold_lower`` at every corner.
   * - W2
     - The junction and oxide rows at "the largest swing" were unbounded.
     - serious
     - Both rows are read at 1.0 Vppd and at the first code; tracking keeps the
       swing below 0.96 Vppd once vtune moves.
     - Stress bench rows; model row ``tracked_swing``; ``make tracking`` prints the
       varactor oxide's peak.
   * - W3
     - Adding the vtune sequence to cal would cost 280 to 350 CPU minutes.
     - serious
     - One bench named cal; the tracked swing is held in CI by the model, and the
       transistor-level sequence is ``make tracking``, outside CI.
     - CI time in the design notes.
   * - W4
     - "bias_ok rises in every one of 200 samples" passes a 3-sigma design 44% of
       the time.
     - serious
     - The settled margin is printed as a figure.
     - ``make bias-mismatch`` (mean over sigma at least 5) and the ``bias_ok_margin``
       row in CI.
   * - W5
     - The bench and the model defined the varactor noise differently.
     - minor
     - Both take the IP's own noise, vtune from a noiseless source; the tuning-noise
       row is now computed by the model alone.
     - Model row ``tuning_noise``.

Review of the band leg
----------------------

The repaired tank needs 1.6 times more tail current at the top of band 00 than at
its bottom, and band 00 as a whole about 1.5 times more than the other bands, so
the tail DAC got a band leg that is on in band 00 alone. That change to the plan
was reviewed by one more reviewer who had only the specification, the plan and the
change with its tail-current table. The DAC was then resized once more (unit
3.45 um, base leg 17 units, band leg 10 units a half-leg).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The first code overdrives the low-vtune end of a band for the first trial,
       about 160 ns: about 1.2 to 1.35 Vppd at band 00, vtune 1.1 V, above the
       1.0 Vppd at which the stress rows are read. No bench ran that case.
     - blocking
     - No first code can both start the highest edge within 30 ns at slow_cold and
       stay near 1.0 Vppd at the other end of band 00. The stress bench therefore
       also reads every junction and oxide at the first code, band 00, vtune 1.1 V,
       and both go into the junction_forward and oxide_stress figures.
     - stress bench, fifth condition (``first_code_vppd``) at every corner.
   * - B2
     - The first code in band 00 (4.99 mA as first sized) left no margin on the
       start-up row at slow_cold.
     - serious
     - DAC resized: the first code gives 5.56 mA in band 00 and 4.27 mA in the other
       bands at typical.
     - ``startup`` at slow_cold (top bench).
   * - B3
     - Band 00 full scale (6.6 mA) was 106% of the largest need, under the plan's
       110%.
     - serious
     - Full scale with the band leg is now 7.50 mA (121% of 6.2 mA), which the stress
       bench needs to reach 1.0 Vppd at the highest edge at slow_cold. The other
       bands span 2.20 to 6.21 mA, a ratio of 2.8, above the plan's 2.5; the
       purpose of that rule holds, since the LSB (129 uA) is 4.0% of the least
       calibrated current (3.2 mA), within 6%.
     - DAC bench (core.toml); cal at every corner with mismatch.
   * - B4
     - A band change while the part runs steps the tail by the band leg at once.
     - serious
     - The plan read by the reviewer did not say so, but cal_sar already synchronises
       the band bits and restarts the search from 10000 on a change. The band leg
       follows the band pins directly, two clock cycles before the restart. A change
       between 01 and 10 can pass through 00 for the pins' skew and pulse the band
       leg for that time.
     - Logic bench: a band change mid-search and after done restarts the search
       from 10000. The cal bench's lowest edge now starts in band 11 (the
       restart is no longer simulated at transistor level, to save CPU time).
   * - B5
     - If the swing rose 0.62 V/mA near 0.8 Vppd at fast_hot, one LSB would be a
       65 mV step and the swing budget would reach 21.4%.
     - serious
     - The slope near 0.8 Vppd is 0.2 to 0.3 V/mA at every edge and corner
       (transients at fixed codes, design notes): one LSB is a 26 to 39 mV step,
       3.2 to 4.9% of 0.8 Vppd. The 0.62 V/mA of the review is the average over
       the start-up threshold at fast_hot (0.10 to 0.68 Vppd between 4.3 and
       5.2 mA), below the calibration window.
     - ``cal_swing`` with three mismatch samples at every corner.

Review of the repaired tank as drawn
------------------------------------

The repaired tank, its drawn core and its benches (commit 8d40e55) were reviewed by
reading the netlists, benches, layout script and pending list, and by probing at
typical and at the corners. X1 to X5 went to the second tank (design notes, the second
tank); X6 and X7 were handled with the model and the tracking.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Start-up is bounded by the pair: the margin is 1.16 at the first code on the
       schematic, and the extracted core cannot start at its highest edge.
     - blocking
     - Second tank: the coil's series loss and the capacitors' own loss taken down, so
       the margin at the first code rose on the schematic at every corner. The study
       shows the band switches' figure of merit bounding it; 1.9 on the schematic was
       not reached by any arrangement tried.
     - Row ``startup_margin`` (bench ``startup_margin``, .ac at the eight band edges).
       Schematic 1.47 tt, 1.35 fast_hot (met); extracted 1.21 tt, 1.10 fast_hot
       (missed, pending list).
   * - X2
     - The tank term at fixed swing goes as R/Q^2, and lowering R alone costs start-up
       margin.
     - blocking
     - Coil 2.83 nH at the same Q, capacitors as small cells: the worst tank term went
       from -111.4 to -111.7 dBc/Hz at fast_hot and from -112.6 to -112.8 at tt at a
       higher margin.
     - Model's per-point tank terms; ``phase_noise`` still missed (pending list).
   * - X3
     - R falls as 1/f^3 across the band and the coverage runs 250 MHz past the
       stretch.
     - serious
     - R now runs 214 to 311 Ohm (was 168 to 338) and the span 4.64 to 5.74 GHz at tt;
       the bank's closed switches flatten R in the lower bands. Switched base or
       emitter capacitance did not reach the span (design notes).
     - Tank bench and model print R at every band edge; coverage rows.
   * - X4
     - Wide bands and a compressed C-V transition: the slope peaks near 1.1 GHz/V.
     - serious
     - Bands of 270 to 420 MHz (were 380 to 470, tank bench at tt): the slope at 0.64 Vppd is 1.01 GHz/V
       at worst (was 1.15). Offset-biased sections do not work with this varactor
       (design notes); the transition stays in vtune 0.5 to 1.1 V.
     - Model row ``tuning_noise``: -110.1 tt, -109.8 fast_hot (missed, pending list).
   * - X5
     - The extraction puts 95 fF on each x and 62 fF on each base.
     - blocking at extraction
     - Second drawing: bases 29.1 fF, coil ends 29.1 fF, x 60.3 fF, of which 54.6 fF is
       Magic's count of the coupling and fixed caps' bottom plates, which the kit model
       already holds (the 'tool:' row). The rest filter sits outside the RF part.
     - ``make node-capacitance`` (layout/node_capacitance.py, with pytest cases):
       fails on x alone, listed.
   * - X6
     - tuning_noise read its slope at code 16 (1.09 to 1.17 Vppd), 1.2 to 1.6 dB
       optimistic.
     - serious
     - The model reads the slope at every band point at the code that gives
       0.64 Vppd, and the 0.8 Vppd code's slope beside it, with the swing printed
       at each.
     - Model row ``tuning_noise``: -108.7 dBc/Hz at fast_hot (missed, pending list),
       read at 0.68 Vppd there, -109.1 at the 0.8 Vppd code.
   * - X7
     - After calibration at the highest edge, a move to vtune 1.1 V gave 1.40 to
       1.46 Vppd and 1.43 to 1.49 V on the varactor oxide.
     - serious
     - Tracking with a dead band after cal_done (V6).
     - ``make tracking`` at three corners: the swing stays within 0.64 to 0.96 Vppd
       and the oxide peaks at 1.27 V at most (design notes). The stress bench got no
       case of its own at the tracked code: the tracking runs read the same oxide
       voltage at the swing that tracking leaves. Model row ``tracked_swing`` in CI.

The same review found three minor items, all repaired: the tank_q_extracted pending
figure was stale (now 8.342 at fast_hot, from a fresh run), the README's phase-noise
figure did not name its run (it now names the model bench's run), and the planted
buffer fault applied only with fuzz (its context is refreshed; it applies cleanly).

Review of the second tank's plan
--------------------------------

The plan's tank sizing was read by one more reviewer with only the specification, the
plan and the findings above. Y1, Y3 and Y4 went to the second tank.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - Trimming the coverage misses 4.8 to 5.3 GHz at the capacitor crossings.
     - serious
     - The span stays (4.64 to 5.74 GHz at tt, schematic).
     - Coverage rows at the three corners; ``make crossings`` not rerun on the second
       tank (pending list).
   * - Y2
     - Even a 6% band drifts 1.2 times at a fixed code, so tracking is needed.
     - blocking in the application
     - Tracking built with the logic, before the second tank: thresholds 0.766 and
       0.826 Vppd at tt, 1.5 to 2.3 LSB apart.
     - Logic bench, ``make tracking``, model row ``tracked_swing``, detector rows.
   * - Y3
     - The start-up relations do not reproduce the first tank.
     - blocking
     - The split measured: the 1.25 pF a side sits mostly on the coil ends (the open
       band bank, about 150 fF from each end to ground, at 3.7 times the base swing),
       and the capacitors' own loss is 32% of the conductance; the pair sits at its
       capacitive bound, so the margin follows R at the crossing.
     - Design notes, the second tank (split and alternatives, .ac runs at tt).
   * - Y4
     - With R flat the worst tank term moves to the highest edge.
     - serious
     - The worst point is band 00 at vtune 1.0 V, where the slope is steepest: the
       tuning term, not the tank term, sets it.
     - Model's phase noise at every band point: -108.3 tt, -107.6 fast_hot.
   * - Y5
     - The model bench as first ordered costs about 9 CPU minutes a corner and the CI
       would pass 180 CPU minutes.
     - serious
     - Band-edge transients from an .ic near the final swing, two codes an edge, and
       one vtune-step run a band: 4.4 to 4.8 CPU minutes a corner. The tuning_noise
       bench went into the model, and the cal deck simulates 422 ns an edge instead
       of 440 and 480.
     - CI time in the design notes.

