* Balanced Clapp core: HBT pair, feedback caps, series varactor branch, band bank
.subckt clapp_core vcc vdd vss bp bn cp cn emp emn vbias vvar band0 band1

* oscillator pair; Nx 8: low base resistance, peaks under 3.5 mA an emitter unit
xq_p vcc bp emp vss npn13G2 Nx=8
xq_n vcc bn emn vss npn13G2 Nx=8

* C1, base to emitter, 1.35 pF
xc1_p bp emp cap_cmim w=30u l=30u
xc1_n bn emn cap_cmim w=30u l=30u
* C2, emitter to ground, 1.35 pF: start-up gain above 2.2 at the highest band edge
xc2_p emp vss cap_cmim w=30u l=30u
xc2_n emn vss cap_cmim w=30u l=30u

* base bias, 8 kOhm: keeps the tank Q above 10 at the lowest band edge when cold
xrb_p vbias bp vss rppd w=0.5u l=14.8u
xrb_n vbias bn vss rppd w=0.5u l=14.8u

* coupling caps, 6.0 pF, large against the varactor
xcc_p bp xp cap_cmim w=63.2u l=63.2u
xcc_n bn xn cap_cmim w=63.2u l=63.2u

* Varactors: PMOS with body, source and drain on the coil end (its own n-well), gate on x.
* x sits at vvar near ground, so vtune 0.1 to 1.1 V sweeps the gate from depletion into
* inversion and the frequency falls as vtune rises.
xvar_p cp xp cp cp sg13_lv_pmos w=50u l=0.5u ng=10 as=15p ad=15p ps=102u pd=102u
xvar_n cn xn cn cn sg13_lv_pmos w=50u l=0.5u ng=10 as=15p ad=15p ps=102u pd=102u
* fixed part of the series capacitance, 0.3 pF
xcf_p xp cp cap_cmim w=14.1u l=14.1u
xcf_n xn cn cap_cmim w=14.1u l=14.1u
* varactor bias, 6.5 kOhm: tank loss against the noise that this resistor puts on the varactor
xrv_p vvar xp vss rppd w=0.5u l=12.2u
xrv_n vvar xn vss rppd w=0.5u l=12.2u

* band bank in parallel with the varactor, 00 highest band
* band0: 0.19 pF
xcb0_p cp db0_p cap_cmim w=11.3u l=11.3u
xcb0_n cn db0_n cap_cmim w=11.3u l=11.3u
* band1: 0.38 pF
xcb1_p cp db1_p cap_cmim w=15.9u l=15.9u
xcb1_n cn db1_n cap_cmim w=15.9u l=15.9u
* Switches sit at x, whose DC level is vvar near ground, so a 1.2 V gate turns them on hard.
* 13 Ohm (band0) and 6.5 Ohm (band1) on: switch Q about 13. Wider ones cost start-up
* gain at the highest band edge, where they are open.
xsb0_p db0_p band0 xp vss sg13_lv_nmos w=52u l=0.13u ng=10 as=15.1p ad=15.1p ps=108u pd=108u
xsb0_n db0_n band0 xn vss sg13_lv_nmos w=52u l=0.13u ng=10 as=15.1p ad=15.1p ps=108u pd=108u
xsb1_p db1_p band1 xp vss sg13_lv_nmos w=104u l=0.13u ng=20 as=30.2p ad=30.2p ps=212u pd=212u
xsb1_n db1_n band1 xn vss sg13_lv_nmos w=104u l=0.13u ng=20 as=30.2p ad=30.2p ps=212u pd=212u
* Weak pull-ups hold an open switch's drain at vdd, so that the RF swing never turns it on.
xpb0_p db0_p band0 vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpb0_n db0_n band0 vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpb1_p db1_p band1 vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xpb1_n db1_n band1 vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wire estimate, 100 um base and emitter runs
cwire_bp bp vss 10f
cwire_bn bn vss 10f
cwire_emp emp vss 10f
cwire_emn emn vss 10f
.ends clapp_core
