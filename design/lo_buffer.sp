* LO buffer: npn13G2 pair coupled through small caps from bp and bn, rppd loads, NMOS tail
* Levels at tt, vcc 1.5 V: base_bias 1.17 V, bases 1.15 V, tail 0.30 V, collectors 1.26 V.
.subckt lo_buffer vcc vss inp inn outp outn vbn enable

* Coupling caps, 8.3 fF. With the pair's own input capacitance they pass 0.42 to 0.44 of the
* tank swing, so the bases can sit 0.35 V below vcc and a 1.7 Vppd first-code swing puts a
* base at most 0.28 V above its collector (0.1 V more inside, across the collector's own
* resistance). Tank load: 4.9 fF, 17 uS at tt.
xcouple_p inp base_p cap_cmim w=2.3u l=2.3u
xcouple_n inn base_n cap_cmim w=2.3u l=2.3u

* base feed, 30.6 kOhm: 20 mV of base current drop
xfeed_p base_bias base_p vss rppd w=0.5u l=60u b=0
xfeed_n base_bias base_n vss rppd w=0.5u l=60u b=0

* Base bias, vcc less 0.33 V. The same mirror and resistor type as the tail and loads, so the
* bias drop tracks the collectors' drop over corners.
xreplica_load vcc base_bias vss rppd w=0.5u l=14u b=0 ; 7.25 kOhm
xreplica base_bias vbn switch vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x master: 45 uA

* switching pair
xpair_p outn base_p tail vss npn13G2 Nx=1 ; one emitter unit: least load on the tank
xpair_n outp base_n tail vss npn13G2 Nx=1

* collector loads, 423 Ohm
xload_p vcc outn vss rppd w=2u l=3u b=0
xload_n vcc outp vss rppd w=2u l=3u b=0

* tail and enable switch
* The tail has 0.12 V across it at slow_cold and 0.28 V at tt, so it gives 8 to 19% less than
* its mirror ratio (least at slow_cold, 1.04 mA), where the larger wcs loads keep the LO swing.
xtail tail vbn switch vss sg13_lv_nmos w=52u l=0.5u ng=6 as=17.7p ad=17.7p ps=56u pd=56u ; 52x master: 1.13 mA
xenable switch enable vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=45.4u pd=45.4u ; 20 mV drop

* wire estimate, 100 um to the LO port
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends lo_buffer
