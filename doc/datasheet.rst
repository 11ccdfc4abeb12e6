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

ROWS_TABLE

Curves
------

Each curve is written by ``doc/curves.py`` (``make curves``) from the model bench,
the top bench and one transistor-level tracking run, all at tt on the schematic.
The curves below come from ``make curves``, started on commit f9e999b.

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
   base swing in 1 ns windows (transistors).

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
   peaks near 1.1 GHz/V in band 00 around vtune 0.9 to 1.0 V and falls to about
   0.16 GHz/V at vtune 0.1 V (curve below). The PLL's loop gain must be set for the
   steepest point of the band in use.

   .. figure:: plots/tuning_gain.png

      Large-signal tuning gain against vtune (model, steeper 0.1 V step at each
      point, at the code that gives 0.64 Vppd).

Noise at vtune
   Noise at the vtune pin reaches the varactors with the same gain. The density at
   vtune that adds 1 dB to the phase noise at 1 MHz is 2.6 nV/rtHz at the tightest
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
   its swing within 30 ns, and cal_done rises about 20 cycles later (at most 40).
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
   swing then drifts with vtune (up to about 1.4 Vppd in band 00), beyond the
   1.0 Vppd at which the junction and oxide rows are signed off.

Misses
------

MISSES
