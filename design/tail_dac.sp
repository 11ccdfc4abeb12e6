* Five-bit binary tail DAC with a fixed base leg, split into one half-leg per emitter
.subckt tail_dac vdd vss emp emn vbn code0 code1 code2 code3 code4 enable
* Every gate stays on vbn and every half-leg is switched in its source, because an NMOS
* passing vbn from a 1.2 V gate would not turn on when cold.
* Each half-leg has a charge dummy, 0.4 of its width, with its gate on vbn and its source and
* drain on the leg's switch gate. It gives back the channel charge that the leg draws from vbn
* as it turns on, so switching a leg moves vbn by a few mV, not 20.
* Unit: w 1u l 0.5u sinks 20 uA at vbn. The base leg (2.0 mA) sits below the least current
* that calibration asks for, at the lowest band edge, and full scale (6.0 mA) above the largest.
* Switches are 0.75 of their leg's width, so every leg drops the same 19 mV and keeps the
* mirror ratio.

* base leg, 1.0 mA a side
xmb_p emp vbn sb_p vss sg13_lv_nmos w=50.0u l=0.5u ng=11 as=15.0p ad=15.0p ps=106.6u pd=106.6u
xcompb_p enable vbn enable vss sg13_lv_nmos w=20.0u l=0.5u ng=5 as=6.0p ad=6.0p ps=43.0u pd=43.0u
xsb_p sb_p enable vss vss sg13_lv_nmos w=37.5u l=0.13u ng=8 as=11.25p ad=11.25p ps=79.8u pd=79.8u
xmb_n emn vbn sb_n vss sg13_lv_nmos w=50.0u l=0.5u ng=11 as=15.0p ad=15.0p ps=106.6u pd=106.6u
xcompb_n enable vbn enable vss sg13_lv_nmos w=20.0u l=0.5u ng=5 as=6.0p ad=6.0p ps=43.0u pd=43.0u
xsb_n sb_n enable vss vss sg13_lv_nmos w=37.5u l=0.13u ng=8 as=11.25p ad=11.25p ps=79.8u pd=79.8u
* bit 4, 1.04 mA a side
xm4_p emp vbn s4_p vss sg13_lv_nmos w=52.0u l=0.5u ng=12 as=15.6p ad=15.6p ps=111.2u pd=111.2u
xcomp4_p g4 vbn g4 vss sg13_lv_nmos w=20.8u l=0.5u ng=6 as=6.24p ad=6.24p ps=45.2u pd=45.2u
xs4_p s4_p g4 vss vss sg13_lv_nmos w=39.0u l=0.13u ng=8 as=11.7p ad=11.7p ps=82.8u pd=82.8u
xm4_n emn vbn s4_n vss sg13_lv_nmos w=52.0u l=0.5u ng=12 as=15.6p ad=15.6p ps=111.2u pd=111.2u
xcomp4_n g4 vbn g4 vss sg13_lv_nmos w=20.8u l=0.5u ng=6 as=6.24p ad=6.24p ps=45.2u pd=45.2u
xs4_n s4_n g4 vss vss sg13_lv_nmos w=39.0u l=0.13u ng=8 as=11.7p ad=11.7p ps=82.8u pd=82.8u
* bit 3, 0.52 mA a side
xm3_p emp vbn s3_p vss sg13_lv_nmos w=26.0u l=0.5u ng=6 as=7.8p ad=7.8p ps=55.6u pd=55.6u
xcomp3_p g3 vbn g3 vss sg13_lv_nmos w=10.4u l=0.5u ng=3 as=3.12p ad=3.12p ps=22.6u pd=22.6u
xs3_p s3_p g3 vss vss sg13_lv_nmos w=19.5u l=0.13u ng=4 as=5.85p ad=5.85p ps=41.4u pd=41.4u
xm3_n emn vbn s3_n vss sg13_lv_nmos w=26.0u l=0.5u ng=6 as=7.8p ad=7.8p ps=55.6u pd=55.6u
xcomp3_n g3 vbn g3 vss sg13_lv_nmos w=10.4u l=0.5u ng=3 as=3.12p ad=3.12p ps=22.6u pd=22.6u
xs3_n s3_n g3 vss vss sg13_lv_nmos w=19.5u l=0.13u ng=4 as=5.85p ad=5.85p ps=41.4u pd=41.4u
* bit 2, 0.26 mA a side
xm2_p emp vbn s2_p vss sg13_lv_nmos w=13.0u l=0.5u ng=3 as=3.9p ad=3.9p ps=27.8u pd=27.8u
xcomp2_p g2 vbn g2 vss sg13_lv_nmos w=5.2u l=0.5u ng=1 as=1.56p ad=1.56p ps=11.0u pd=11.0u
xs2_p s2_p g2 vss vss sg13_lv_nmos w=9.75u l=0.13u ng=2 as=2.92p ad=2.92p ps=20.7u pd=20.7u
xm2_n emn vbn s2_n vss sg13_lv_nmos w=13.0u l=0.5u ng=3 as=3.9p ad=3.9p ps=27.8u pd=27.8u
xcomp2_n g2 vbn g2 vss sg13_lv_nmos w=5.2u l=0.5u ng=1 as=1.56p ad=1.56p ps=11.0u pd=11.0u
xs2_n s2_n g2 vss vss sg13_lv_nmos w=9.75u l=0.13u ng=2 as=2.92p ad=2.92p ps=20.7u pd=20.7u
* bit 1, 0.13 mA a side
xm1_p emp vbn s1_p vss sg13_lv_nmos w=6.5u l=0.5u ng=2 as=1.95p ad=1.95p ps=14.2u pd=14.2u
xcomp1_p g1 vbn g1 vss sg13_lv_nmos w=2.6u l=0.5u ng=1 as=0.78p ad=0.78p ps=5.8u pd=5.8u
xs1_p s1_p g1 vss vss sg13_lv_nmos w=4.88u l=0.13u ng=1 as=1.46p ad=1.46p ps=10.4u pd=10.4u
xm1_n emn vbn s1_n vss sg13_lv_nmos w=6.5u l=0.5u ng=2 as=1.95p ad=1.95p ps=14.2u pd=14.2u
xcomp1_n g1 vbn g1 vss sg13_lv_nmos w=2.6u l=0.5u ng=1 as=0.78p ad=0.78p ps=5.8u pd=5.8u
xs1_n s1_n g1 vss vss sg13_lv_nmos w=4.88u l=0.13u ng=1 as=1.46p ad=1.46p ps=10.4u pd=10.4u
* bit 0, 0.065 mA a side
xm0_p emp vbn s0_p vss sg13_lv_nmos w=3.25u l=0.5u ng=1 as=0.97p ad=0.97p ps=7.1u pd=7.1u
xcomp0_p g0 vbn g0 vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
xs0_p s0_p g0 vss vss sg13_lv_nmos w=2.44u l=0.13u ng=1 as=0.73p ad=0.73p ps=5.5u pd=5.5u
xm0_n emn vbn s0_n vss sg13_lv_nmos w=3.25u l=0.5u ng=1 as=0.97p ad=0.97p ps=7.1u pd=7.1u
xcomp0_n g0 vbn g0 vss sg13_lv_nmos w=1.3u l=0.5u ng=1 as=0.39p ad=0.39p ps=3.2u pd=3.2u
xs0_n s0_n g0 vss vss sg13_lv_nmos w=2.44u l=0.13u ng=1 as=0.73p ad=0.73p ps=5.5u pd=5.5u

* bit gates: code AND enable, NAND then inverter on vdd
xna4 nb4 code4 enable vdd vss and_stage_nand
xna3 nb3 code3 enable vdd vss and_stage_nand
xna2 nb2 code2 enable vdd vss and_stage_nand
xna1 nb1 code1 enable vdd vss and_stage_nand
xna0 nb0 code0 enable vdd vss and_stage_nand
* inverters sized for 0.25 pF of switch gate (bit 4) down to 20 fF
xmi4n g4 nb4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmi4p g4 nb4 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmi3n g3 nb3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi3p g3 nb3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmi2n g2 nb2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2p g2 nb2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi1n g1 nb1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi1p g1 nb1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi0n g0 nb0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi0p g0 nb0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire estimate, 150 um emitter bus and 300 um vbn line
cwire_emp emp vss 15f
cwire_emn emn vss 15f
cwire_vbn vbn vss 30f
.ends tail_dac

.subckt and_stage_nand out a b vdd vss
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna out a mid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends and_stage_nand
