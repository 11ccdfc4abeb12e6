forgeclapp datasheet
====================

forgeclapp is a 5 GHz balanced Clapp VCO on IHP SG13G2 that sets its own drive
level at power-up, the LO source of a point-to-point microwave radio. Two npn13G2
devices drive a series branch of coupling cap, MOS varactor and coil between their
bases, so they see a small fraction of the coil's impedance and run with narrow
current pulses. At enable a successive-approximation search sets a five-bit tail
DAC until a peak detector, compared with a matched replica, reports about 0.8 Vpp
differential at the bases. After the search the logic keeps the swing between two
thresholds of the same detector while vtune moves. A differential npn13G2 buffer
drives the mixer's LO port.

.. code-block:: text

               vtune                          clk              en, cal_en, code_in, band
                 |                             |                        |
           +-----+-----+              +--------+--------+         +-----+-----+
           |   coil    |              | comparator upper|-------->|           |--> cal_done,
           +--+-----+--+              | comparator lower|-------->|  cal_sar  |    code_out
              |     |                 +--+-----------+--+         +-----+-----+
     band --> +clapp_core+ -- bp, bn --> peak_detector                  | code[4:0]
              |  Q1  Q2  |                (det, rep_upper, rep_lower)   v
              +----------+ ---------------------------------------> tail_dac <-- vbn -- bias <-- iref
              |          | -- bp, bn --> lo_buffer --> lo_p, lo_n (LO load)

Pins
----

.. csv-table::
   :file: pins.csv
   :header-rows: 1
   :widths: 18 16 14 52

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vcc (core, buffer, detector, bias)
     - 1.43 to 1.57 V
   * - vdd (comparators, logic, drivers)
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Process corners signed off
     - tt at 1.5 V, 27 C; ss at 1.43 V, -40 C with passives and HBT wcs
       (slow_cold); ff at 1.57 V, 85 C with passives and HBT bcs (fast_hot)
   * - Reference current
     - 20 uA sunk at iref, present before en for the 40-cycle calibration
   * - Clock
     - 50 MHz at vdd levels, also the comparators' clock
   * - LO load
     - 100 fF a side and 1 kOhm differential
   * - vtune
     - 0.1 to 1.1 V from a loop filter that grounds the pin at RF

Performance
-----------

Figures from one ``.ci/run`` on a clean clone of commit a503d4c, the second tank (``signoff run`` of
both configurations), at the three corners of the specification: tt (1.5 V, 27 C),
slow_cold (ss, 1.43 V, -40 C, passives and HBT wcs) and fast_hot (ff, 1.57 V, 85 C,
bcs). "Worst" is the worst value over the corners and the mismatch samples. The
source says whether a figure comes from the model, the schematic (hand-written
netlists with estimated wire loads) or the extracted layout. Phase-noise figures are
estimates from .noise. The limits are the specification's, and the project's own
rows follow in the second table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 10 24

   * - Row
     - limit
     - worst
     - where
     - source
   * - LO swing from enable, code 10000, highest band edge, typical (``oscillates_typical``)
     - at least 0.3 V
     - 0.403 V
     - tt
     - top bench, schematic
   * - The same at every corner (``oscillates``)
     - at least 0.3 V
     - 0.380 V
     - fast_hot
     - top bench, schematic
   * - Lowest frequency (``coverage_low``)
     - at most 4.8 GHz
     - 4.765 GHz
     - fast_hot
     - tune bench, schematic
   * - Highest frequency (``coverage_high``)
     - at least 5.3 GHz
     - 5.638 GHz
     - slow_cold
     - tune bench, schematic
   * - Least overlap of adjacent bands (``band_overlap``)
     - at least 0
     - 68 MHz
     - slow_cold
     - tune bench, schematic
   * - Enable to 90% of the final swing, with a 20 uA, 1 ns kick into bp at en
       (``startup``)
     - at most 30 ns
     - 14.9 ns
     - slow_cold
     - top bench, schematic
   * - Cycles from enable to cal_done (``cal_cycles``)
     - at most 40
     - 20.3
     - slow_cold
     - cal bench, schematic, mismatch
   * - Base swing after calibration (``cal_swing``)
     - 0.64 to 0.96 V
     - 0.723 to 0.831 V
     - slow_cold, fast_hot
     - cal bench, schematic, mismatch
   * - LO swing after calibration (``lo_swing``)
     - at least 0.3 V
     - 0.389 V
     - slow_cold
     - cal bench, schematic, mismatch
   * - Supply current after calibration (``supply_current``)
     - at most 11 mA
     - 6.58 mA
     - tt
     - cal bench, schematic, mismatch
   * - Phase noise at 1 MHz, worst over the band (``phase_noise``)
     - at most -110 dBc/Hz
     - -107.6 dBc/Hz, missed
     - fast_hot
     - model (band 00, vtune 1.0 V)
   * - Model against transistors at the band edges (``model_agreement``)
     - at most 1.5%
     - 0.54%
     - fast_hot
     - model against the schematic
   * - Logic bench failures (``logic_bench``)
     - 0
     - 0
     -
     - Verilator bench of cal_sar
   * - Unknown outputs after reset (``logic_reset``)
     - 0
     - 0
     -
     - Icarus reset test
   * - Setup and hold slack, routed (``logic_setup_slack``, ``logic_hold_slack``)
     - at least 0
     - 10.95 ns, 0.10 ns
     -
     - OpenROAD flow, slow and fast corners, 5% derate
   * - Routing violations (``logic_route``)
     - 0
     - 0
     -
     - OpenROAD flow
   * - Stretch: phase noise
     - at most -114 dBc/Hz
     - -107.6 dBc/Hz, missed
     - fast_hot
     - model
   * - Stretch: 4.7 to 5.4 GHz
     -
     - 4.765 to 5.638 GHz, low end missed
     - fast_hot
     - tune bench, schematic

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 10 24

   * - Row
     - limit
     - worst
     - where
     - source
   * - Tank Q with the tail off (``tank_q``)
     - at least 10
     - 10.07
     - slow_cold
     - tank bench, schematic
   * - The same, drawn core and DAC (``tank_q_extracted``)
     - at least 10
     - 9.72, missed
     - slow_cold
     - tank bench, extracted (core.toml)
   * - Start-up margin at the first code, band edge of lowest R (``startup_margin``)
     - at least 1.3
     - 1.376 (1.10 extracted, pending list)
     - fast_hot
     - start-up margin bench, schematic
   * - LO buffer's base over collector at 1.7 Vppd (``buffer_saturation``)
     - at most 0.3 V
     - 0.237 V
     - fast_hot
     - LO buffer bench, schematic
   * - LO swing at 0.64 Vppd and buffer VCE (``buffer_swing``, ``buffer_vce``)
     - at least 0.3 V, at most 1.4 V
     - 0.360 V, 1.158 V
     - fast_hot, slow_cold
     - LO buffer bench, schematic
   * - Buffer's load on the tank, large and small signal (four rows)
     - 5.7 fF, 23 uS; 9.5 fF, 85 uS
     - 5.17 fF, 18.0 uS; 5.51 fF, 22.0 uS
     - slow_cold
     - LO buffer bench, schematic
   * - Tuning slope times the noise at the varactors (``tuning_noise``)
     - at most -114 dBc/Hz
     - -109.8 dBc/Hz, missed
     - fast_hot
     - model
   * - Swing after calibration and a vtune move, tracking (``tracked_swing_low``, ``tracked_swing_high``)
     - 0.64 to 0.96 V
     - 0.721 to 0.876 V
     - fast_hot, tt
     - model
   * - Most forward tank junction at 1.0 Vppd and at the first code (``junction_forward``)
     - at most 0.3 V
     - 0.216 V
     - slow_cold
     - stress bench, schematic
   * - Largest tank oxide or junction voltage, the same cases (``oxide_stress``)
     - at most 1.5 V
     - 1.366 V
     - tt
     - stress bench, schematic
   * - Swing of those stress runs (``stress_swing``)
     - at least 1.0 V
     - 1.002 V
     - slow_cold
     - stress bench, schematic
   * - Bias_ok margin spread over 30 samples (``bias_ok_margin``)
     - sigma/mean at most 0.2
     - 0.098
     - fast_hot
     - bias bench, schematic, mismatch
   * - Detector thresholds (``detector_threshold_upper``, ``_lower``)
     - 0.776 to 0.876 V, 0.720 to 0.812 V
     - 0.786 V, 0.806 V
     - slow_cold, fast_hot
     - peak detector bench, schematic
   * - Comparator, 1 mV (``comparator_resolve``, crossings row)
     - at most 5 and 10 ns
     - 0.91 and 1.39 ns
     - tt, slow_cold
     - comparator bench, schematic
   * - Side balance and in-phase mode
     - 0.95 to 1.05, at most 0.25
     - 1.0006, 0.081
     - slow_cold
     - top bench, schematic
   * - DAC smallest step (``dac_monotonic``, ``dac_monotonic_mismatch``)
     - at least 0.5 LSB
     - 0.991, and 0.955 with 10 mismatch samples
     - slow_cold, tt
     - DAC bench, extracted (core.toml)

Curves
------

Each curve is written by ``doc/curves.py`` (``make curves``) from the model bench,
the top bench and one transistor-level tracking run, all at tt on the schematic.
The curves below come from the same pieces run one by one: the model and top benches at tt
on commit e05e694 (``signoff sim``) and the tracking run at tt of ``make tracking`` on
commit 12faa99, written by ``doc/curves.py``.

.. figure:: plots/frequency.png

   Frequency against vtune in the four bands: the model's equation (lines) and the
   whole-circuit transistors at the band edges (circles), at the code that gives
   0.64 Vppd for the model and the two codes of each edge run for the transistors.

.. figure:: plots/phase_noise.png

   Phase noise at 1 MHz offset against vtune for each band, estimate from .noise:
   the tank term, the tuning term and their total at 0.64 Vppd, the lowest swing
   that calibration and tracking leave.

.. figure:: plots/swing_code.png

   Base swing against tail code at both vtune ends of each band: the model's fit
   (lines) and the transistors at the codes of the edge runs (circles). The two
   horizontal lines are the detector's thresholds.

.. figure:: plots/startup.png

   Start-up from enable at the search's first code (10000), highest band edge,
   with a 20 uA, 1 ns kick into bp at en, base swing in 1 ns windows
   (transistors).

.. figure:: plots/calibration_tracking.png

   Calibration at vtune 0.1 V in band 00, then vtune ramped to 1.1 V over 1.5 us:
   the swing in 5 ns windows, the code and vtune (transistors, cal_sar
   co-simulated).

.. figure:: plots/clapp_core_layout.png

   The drawn Clapp core (``make layout``, picture by ``layout/picture.py``).

Integration notes
-----------------

Tuning gain
   The frequency falls as vtune rises. The large-signal gain at the lowest swing
   peaks at 0.66 to 1.01 GHz/V near vtune 1.0 V (band 00 steepest) and is 0.03 to
   0.05 GHz/V at vtune 0.1 V (model at tt, commit e05e694, curve below): the
   varactor's C-V transition lies in the upper half of the tune range. The gain
   therefore varies twentyfold across vtune: a PLL must stay stable at the steepest
   point and will settle slowly at the flattest, so the band is best chosen to keep
   vtune between about 0.5 and 1.0 V.

   .. figure:: plots/tuning_gain.png

      Large-signal tuning gain against vtune (model, steeper 0.1 V step at each
      point, at the code that gives 0.64 Vppd).

Noise at vtune
   Noise at the vtune pin reaches the varactors with the same gain. The density at
   vtune that adds 1 dB to the phase noise at 1 MHz is smallest at the steepest
   point (band 00, vtune 1.0 V, model at tt), and higher elsewhere (curve below).
   The loop filter's noise at 1 MHz must stay below it; a 1 kOhm resistor alone
   gives 4 nV/rtHz, so the filter's resistors at the vtune side want to be a few
   hundred ohms or shunted by the loop capacitor at 1 MHz.

   .. figure:: plots/vtune_noise.png

      Noise density at vtune that adds 1 dB to the phase noise at 1 MHz (model).

Power-up
   Bring up vcc and vdd with en low; vcc at least 50 us before en, because the
   varactor bias settles with a 10 us time constant. en low holds the calibration
   logic in reset (code 10000, cal_done low) with no clock needed. With iref
   present, raise en: the tail starts at code 10000, the oscillator reaches 90% of
   its swing within 30 ns at slow_cold, the specification's start-up corner; at
   fast_hot the drawn core starts more slowly and fails 30 ns. cal_done rises about
   20 cycles after en (at most 40).
   If iref comes after en, the search waits for bias_ok and 96 cycles more for the
   tail's mirror to settle.

Band change
   The band pins are synchronised. A change while en is high drops cal_done and
   restarts the search from 10000; the tail's band leg follows band 00 directly.
   Change the band, then wait for cal_done before locking.

en and cal_en
   en low resets the logic at once. cal_en low hands the code to code_in and holds
   cal_done low; each rise of cal_en starts a fresh search from 10000.

Tracking
   After cal_done the code moves by one LSB, at most once in three clock cycles,
   only when the swing leaves the band between the two thresholds (about 0.77 and
   0.83 Vppd). The PLL sees each step as a small frequency step (the varactor's
   large-signal capacitance follows the swing), which it corrects. A loop that must
   not see these steps can set code_in to code_out and then take cal_en low, but the
   swing then drifts with vtune (the resistance at the bases changes 1.34 times
   across band 00, model at tt), beyond the 1.0 Vppd at which the junction and oxide
   rows are signed off.

Misses
------

The tank of this release misses the figures below. Each stands on the project's pending
list (``signoff/pending``) with its account, and the design notes hold what was tried.

Phase noise
   The model's estimate is -107.6 dBc/Hz at 1 MHz at worst (fast_hot, band 00,
   vtune 1.0 V), against -110; -108.3 at tt. At tt's worst point the tank term is
   -112.8 dBc/Hz (Q 12.6, R 289 Ohm, F 2.50 from .noise at 0.64 Vppd) and the tuning
   term -110.2 dBc/Hz: the large-signal slope reaches 1.01 GHz/V at the lowest swing,
   and the IP's own noise across the varactors (their 2 kOhm return) is 3.8 nV/rtHz
   (model at tt, commit e05e694). The curves show where each term leads.

Tuning noise
   The project's row for the tuning term alone (-114 dBc/Hz) misses for the same
   reason, -109.8 dBc/Hz at fast_hot.

Extracted core
   The whole-circuit benches simulate the schematic of the core and the DAC. The drawn
   core starts at every corner, but slowly at fast_hot (0.12 Vppd after 50 ns at the
   first code, ``make extracted-check``), its start-up margin is 1.10 at fast_hot
   against the project's 1.3, its tank Q at the lowest band edge is 9.72 against 10,
   and the extraction lowers the highest band edge by 6%. The rows are therefore
   signed off on the schematic, not at the worst corner with the core extracted as
   the specification asks.
