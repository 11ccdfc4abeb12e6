# forgeclapp

forgeclapp is a 5 GHz balanced Clapp VCO on IHP SG13G2 that sets its own drive
level at power-up. It is the LO source of a point-to-point microwave radio. Two
npn13G2 devices drive a series branch of coupling cap, MOS varactor and coil
between their bases, so they see a small fraction of the coil's impedance and run
with narrow current pulses. At enable a successive-approximation search sets a
five-bit tail DAC until a peak detector, compared with a matched replica, reports
0.8 Vpp differential at the bases. After the search the logic keeps the swing
between two thresholds of the same detector while vtune moves. A differential
npn13G2 buffer drives the mixer's LO port. The datasheet is `doc/datasheet.rst`.

```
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
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit a503d4c, with
an empty HOME: `signoff run` of `signoff/core.toml` and of `signoff/forgeclapp.toml`,
both SIGNOFF OPEN with every failure on the pending list. The whole-circuit benches
simulate the schematic of the second tank (hand-written netlists with estimated wire
loads). The Clapp core and the tail DAC are drawn and are judged extracted in their own
configuration, core.toml; the whole-circuit benches do not simulate them extracted yet
(see `signoff/pending`). The corners are those of the specification: tt (1.5 V, 27 C),
slow_cold (ss, 1.43 V, -40 C, passives and HBT wcs) and fast_hot (ff, 1.57 V, 85 C,
bcs). The calibration rows ran three fixed-seed mismatch samples at each corner.
"Worst" is the worst value over those runs, and "where" names its corner. The
phase-noise figures are estimates from .noise.

| row | limit | worst | where | source |
|---|---|---|---|---|
| LO swing from enable, code 10000, highest band edge, typical (`oscillates_typical`) | at least 0.3 V | 0.403 V | tt | top bench, schematic |
| the same at every corner (`oscillates`) | at least 0.3 V | 0.380 V | fast_hot | top bench, schematic |
| lowest frequency (`coverage_low`) | at most 4.8 GHz | 4.765 GHz | fast_hot | tune bench, schematic |
| highest frequency (`coverage_high`) | at least 5.3 GHz | 5.638 GHz | slow_cold | tune bench, schematic |
| least overlap of adjacent bands (`band_overlap`) | at least 0 | 68 MHz | slow_cold | tune bench, schematic |
| enable to 90% of the final swing, with a 20 uA, 1 ns kick into bp at en (`startup`) | at most 30 ns | 14.9 ns | slow_cold | top bench, schematic |
| cycles from enable to cal_done (`cal_cycles`) | at most 40 | 20.3 | slow_cold | cal bench, schematic, mismatch |
| base swing after calibration (`cal_swing`) | 0.64 to 0.96 V | 0.723 to 0.831 V | slow_cold, fast_hot | cal bench, schematic, mismatch |
| LO swing after calibration (`lo_swing`) | at least 0.3 V | 0.389 V | slow_cold | cal bench, schematic, mismatch |
| supply current after calibration (`supply_current`) | at most 11 mA | 6.58 mA | tt | cal bench, schematic, mismatch |
| phase noise at 1 MHz, worst over the band (`phase_noise`) | at most -110 dBc/Hz | -107.6 dBc/Hz, missed | fast_hot | model (band 00, vtune 1.0 V) |
| model against transistors at the band edges (`model_agreement`) | at most 1.5% | 0.54% | fast_hot | model against the schematic |
| logic bench failures (`logic_bench`) | 0 | 0 | | Verilator bench of cal_sar |
| unknown outputs after reset (`logic_reset`) | 0 | 0 | | Icarus reset test |
| setup and hold slack, routed (`logic_setup_slack`, `logic_hold_slack`) | at least 0 | 10.95 ns, 0.10 ns | | OpenROAD flow, slow and fast corners, 5% derate |
| routing violations (`logic_route`) | 0 | 0 | | OpenROAD flow |
| stretch: phase noise | at most -114 dBc/Hz | -107.6 dBc/Hz, missed | fast_hot | model |
| stretch: 4.7 to 5.4 GHz | | 4.765 to 5.638 GHz, low end missed | fast_hot | tune bench, schematic |

The project's own rows, from the same run:

| row | limit | worst | where | source |
|---|---|---|---|---|
| tank Q with the tail off (`tank_q`) | at least 10 | 10.07 | slow_cold | tank bench, schematic |
| the same, drawn core and DAC (`tank_q_extracted`) | at least 10 | 9.72, missed | slow_cold | tank bench, extracted (core.toml) |
| start-up margin at the first code, band edge of lowest R (`startup_margin`) | at least 1.3 | 1.376 | fast_hot | start-up margin bench, schematic (1.10 extracted, pending list) |
| tuning slope times the noise at the varactors (`tuning_noise`) | at most -114 dBc/Hz | -109.8 dBc/Hz, missed | fast_hot | model |
| swing after calibration and a vtune move, tracking (`tracked_swing_low`, `tracked_swing_high`) | 0.64 to 0.96 V | 0.721 to 0.876 V | fast_hot, tt | model |
| most forward tank junction at 1.0 Vppd and at the first code (`junction_forward`) | at most 0.3 V | 0.216 V | slow_cold | stress bench, schematic |
| largest tank oxide or junction voltage, the same cases (`oxide_stress`) | at most 1.5 V | 1.366 V | tt | stress bench, schematic |
| swing of those stress runs (`stress_swing`) | at least 1.0 V | 1.002 V | slow_cold | stress bench, schematic |
| LO buffer's base over collector at 1.7 Vppd (`buffer_saturation`) | at most 0.3 V | 0.237 V | fast_hot | LO buffer bench, schematic |
| LO swing at 0.64 Vppd, buffer VCE (`buffer_swing`, `buffer_vce`) | at least 0.3 V, at most 1.4 V | 0.360 V, 1.158 V | fast_hot, slow_cold | LO buffer bench, schematic |
| buffer's load on the tank, large and small signal (four rows) | 5.7 fF, 23 uS; 9.5 fF, 85 uS | 5.17 fF, 18.0 uS; 5.51 fF, 22.0 uS | slow_cold | LO buffer bench, schematic |
| bias_ok margin spread over 30 samples (`bias_ok_margin`) | sigma/mean at most 0.2 | 0.098 | fast_hot | bias bench, schematic, mismatch |
| detector thresholds (`detector_threshold_upper`, `_lower`) | 0.776 to 0.876 V, 0.720 to 0.812 V | 0.786 V, 0.806 V | slow_cold, fast_hot | peak detector bench, schematic |
| comparator, 1 mV (`comparator_resolve`, crossings row) | at most 5 and 10 ns | 0.91 and 1.39 ns | tt, slow_cold | comparator bench, schematic |
| side balance and in-phase mode | 0.95 to 1.05, at most 0.25 | 1.0006, 0.081 | slow_cold | top bench, schematic |
| DAC smallest step (`dac_monotonic`, `dac_monotonic_mismatch`) | at least 0.5 LSB | 0.991, and 0.955 with 10 mismatch samples | slow_cold, tt | DAC bench, extracted (core.toml) |

Both drawn cells pass DRC and LVS in core.toml, and its planted layout fault is
caught; the four planted faults of forgeclapp.toml (LO buffer inputs shorted, the
buffer's coupling caps as links, the band bits swapped at the core, a trial bit kept
in the search) are caught by `oscillates_typical`, `buffer_saturation`,
`model_agreement` and `logic_bench`. The misses are on `signoff/pending`, with the
design notes' account of what was tried (`doc/design_notes.rst`). The CI run took 42.4
minutes and 223 CPU minutes, its first 20 minutes sharing the machine with four tracking
runs. A second run on a clean clone of aa7d9c1 (documents changed only) on an idle machine
took 32.2 minutes and 192 CPU minutes (11450 s user, 59 s system), its longest ngspice run
(a cal band edge at slow_cold) 395 s, with the same rows met and missed: over the 30-minute
and 180 CPU-minute budget, on the pending list. The transistor-level tracking sequence (`make tracking`, outside CI,
on commit 12faa99) kept the swing within 0.682 to 0.867 Vppd at the three corners, and
`make cal-mismatch` (ten samples at slow_cold) gave 0.699 to 0.786 Vppd.

## Pins

The same table as the datasheet's, which reads it from `doc/pins.csv`.

| pin | kind | range | function |
|---|---|---|---|
| vcc | supply | 1.43 to 1.57 V | core, buffer, detector and bias; up at least 50 us before en, because the varactor bias settles with a 10 us time constant |
| vdd | supply | 1.14 to 1.26 V | comparators, calibration logic and logic drivers |
| vss | ground | 0 V |  |
| en | input, vdd CMOS |  | enables the tail and the buffer; low resets the calibration logic at once, with no clock needed; its rise, with the reference present, starts the calibration, which ends about 20 cycles later |
| band0, band1 | input, vdd CMOS |  | band select, 00 is the highest band and also turns on the tail's band leg; a change while en is high restarts the calibration |
| vtune | analog input | 0.1 to 1.1 V | fine tune, into the coil's centre tap through 50 Ohm; the frequency falls as vtune rises |
| iref | current input | 20 uA sunk | reference for every mirror; with it present before en the calibration ends within 40 cycles, otherwise the search waits for bias_ok and 96 cycles more |
| clk | input, vdd CMOS | 50 MHz | calibration and comparator clock |
| cal_en | input, vdd CMOS |  | 1: the search and then the tracking set the code; 0: code_in sets it and cal_done is low; a rise starts a fresh search |
| code_in0 to code_in4 | input, vdd CMOS |  | manual tail code |
| lo_p, lo_n | RF output |  | into the mixer's LO port (100 fF a side, 1 kOhm differential) |
| cal_done, code_out0 to code_out4 | output, vdd CMOS |  | end of the search, code in use |

## Use

The project needs `signoff`, the sign-off tool installed on the design machines
(`signoff help` describes it), together with ngspice 45, Verilator and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the list in `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim BENCH=top CORNER=tt` | builds the logic for co-simulation and runs one bench of `signoff/forgeclapp.toml` at one corner into build/sim/BENCH_CORNER (`top` simulates the whole IP from enable, band 00, vtune 0.1 V, code 10000) |
| `make layout` | draws the DAC and the Clapp core with `layout/draw.py` into `build/gds/tail_dac.gds` and `build/gds/clapp_core.gds` |
| `make test` | builds everything from source, runs `make cal-logic-smoke`, then `signoff run` on `signoff/core.toml` (the drawn DAC and core: DRC, LVS, the DAC bench and the tank bench on them, the DAC's layout fault) and on `signoff/forgeclapp.toml` (every bench at every corner, schematic; the model; the logic bench, reset test and flow; four planted faults) |
| `python3 -m pytest -q tests` | the model's test cases |
| `make cal-logic-smoke` | the co-simulation bridges of `design/cal_logic.sp` around the Verilator library with a stand-in comparator, checked against their expected figures (under a second) |
| `make sar-bench`, `make sar-reset`, `make flow` | the logic bench, the Icarus reset test and the OpenROAD flow of cal_sar, as signoff runs them |
| `make cal-late` | outside CI: the calibration with iref arriving 100 ns after en, at typical (about 62 CPU minutes) |
| `make cal-mismatch` | outside CI: the cal bench with 10 fixed-seed mismatch samples at slow_cold, printing the spread of the calibrated swing (about 170 CPU minutes) |
| `make bias-mismatch` | outside CI: the bias bench with 200 fixed-seed mismatch samples at each corner, printing the mean, sigma and mean over sigma of bias_ok's current margin (about 30 CPU minutes) |
| `make crossings` | outside CI: the block benches at the crossings (slow and cold at high supply, fast and hot at low supply, passives against transistors), results in build/crossings/; `CROSSING_BENCHES` picks the benches (the block benches took about 13 CPU minutes) |
| `make swing-drift` | outside CI: code 10000 held at the pins in each band at both vtune ends, at tt, slow_cold and fast_hot, printing the base swing, the frequency and the swing ratio between the vtune ends, table in doc/design_notes.rst (about 58 CPU minutes) |
| `make tracking` | outside CI: calibration in band 00 at one vtune end, then vtune ramped to the other over 1.5 us while the logic tracks, both directions at tt, slow_cold and fast_hot (about 30 CPU minutes a run) |
| `make curves` | the datasheet's curves in doc/plots from the model, top and one tracking run at tt (`doc/curves.py`, about 40 CPU minutes) |
| `make extract` | writes the drawn cells' extracted netlists (`signoff extract`) and, with `layout/merge_parallel.py`, copies with each group of parallel MOS fingers merged into one instance, in build/extracted/merged/ |
| `make node-capacitance` | runs `make extract`, then prints the wiring capacitance to ground on the core's x nodes, bases, coil ends and emitters from the extraction (`layout/node_capacitance.py`); fails when x, a base or a coil end carries more than 30 fF (the second drawing fails on x, 60.3 fF, of which 54.6 fF is the bottom-plate double count on the pending list) |
| `make extracted-check` | outside CI: top and tank at tt, slow_cold and fast_hot with the core and DAC extracted (merged) and no wire estimate inside the core (about 5 CPU minutes). On commit 5d3d736 the second drawing starts at its highest edge at code 10000: t90 20.4 ns at slow_cold, but the swing by the end of the run is 0.50 Vppd at tt and 0.12 Vppd at fast_hot, where the schematic gives 0.96 Vppd (doc/design_notes.rst) |

`.ci/run` installs what the checks use (apt packages, and numpy, scipy, matplotlib and pytest with pip), runs the pytest cases and calls `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| design/ | one subcircuit a file; `forgeclapp.sp` is the top level and `cal_logic.sp` holds the co-simulation bridges |
| rtl/ | `cal_sar.sv`, its co-simulation wrapper and library build, its Verilator bench and Icarus reset test (bench/) and its OpenROAD flow script (flow/) |
| model/ | the numpy and scipy model: block decks, equations, readers, the model bench's main |
| bench/ | ngspice decks: top, tune, cal (`cal.sh` runs `cal_edge.sp` once for each band edge), cal_late, tracking and the model's edge runs share one fixture (`fixture.sp`); stress, tank and the block benches; the model's decks |
| signoff/ | the configurations (forgeclapp.toml for the whole IP, core.toml for the drawn cells), the specification's locked limits and the pending list |
| layout/ | the klayout.db script that draws the core's cells, the script of the layout picture, and the merge of parallel fingers in extracted netlists |
| tests/ | the model's pytest cases, their inputs and test decks (cases/), and planted faults (faults/) |
| doc/ | datasheet, pin table, curves script and pictures (plots/), design review, design notes, the drawn DAC and core |
