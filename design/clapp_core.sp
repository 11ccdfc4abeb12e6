* Balanced Clapp core: HBT pair, feedback caps, series varactor branch, band bank
.subckt clapp_core vcc vdd vss bp bn cp cn emp emn vbias vvar band0 band1

* oscillator pair, Nx 12 a side as two Nx 6 devices, inside the model's Nx range of 1 to 10:
* low base resistance, peaks under 3.5 mA an emitter unit
xq_p_first vcc bp emp vss npn13G2 Nx=6
xq_p_second vcc bp emp vss npn13G2 Nx=6
xq_n_first vcc bn emn vss npn13G2 Nx=6
xq_n_second vcc bn emn vss npn13G2 Nx=6

* C1 and C2 each as four 12.5 um cells: cap_rfcmim's series resistance grows with the
* plate's side. With every cap_rfcmim of the tank split in four, R at the bases rose from
* 189 to 232 Ohm and Q from 11.1 to 13.6 (band bank removed, tt, design notes).
* C1, base to emitter, 0.94 pF; bottom plate on the emitter, the quieter node
xc1_p_1 bp emp vss cap_rfcmim w=12.5u l=12.5u
xc1_p_2 bp emp vss cap_rfcmim w=12.5u l=12.5u
xc1_p_3 bp emp vss cap_rfcmim w=12.5u l=12.5u
xc1_p_4 bp emp vss cap_rfcmim w=12.5u l=12.5u
xc1_n_1 bn emn vss cap_rfcmim w=12.5u l=12.5u
xc1_n_2 bn emn vss cap_rfcmim w=12.5u l=12.5u
xc1_n_3 bn emn vss cap_rfcmim w=12.5u l=12.5u
xc1_n_4 bn emn vss cap_rfcmim w=12.5u l=12.5u
* C2, emitter to ground, 0.94 pF: with C1, start-up margin against the tank's resistance
xc2_p_1 emp vss vss cap_rfcmim w=12.5u l=12.5u
xc2_p_2 emp vss vss cap_rfcmim w=12.5u l=12.5u
xc2_p_3 emp vss vss cap_rfcmim w=12.5u l=12.5u
xc2_p_4 emp vss vss cap_rfcmim w=12.5u l=12.5u
xc2_n_1 emn vss vss cap_rfcmim w=12.5u l=12.5u
xc2_n_2 emn vss vss cap_rfcmim w=12.5u l=12.5u
xc2_n_3 emn vss vss cap_rfcmim w=12.5u l=12.5u
xc2_n_4 emn vss vss cap_rfcmim w=12.5u l=12.5u

* Emitter bleed, 32 kOhm: 20 uA keeps each HBT on before en, so the tail's turn-on moves the
* emitters by tens of mV instead of 0.7 V and drags the bases and x down far less.
xbleed_p emp vss vss rppd w=0.5u l=60u
xbleed_n emn vss vss rppd w=0.5u l=60u

* base bias, 8 kOhm to vbias (vcc less 50 mV)
xrb_p vbias bp vss rppd w=0.5u l=14.8u
xrb_n vbias bn vss rppd w=0.5u l=14.8u

* coupling caps, 6.0 pF as four 31.6 um cells, large against the varactor; bottom plate on x
xcc_p_1 bp xp vss cap_rfcmim w=31.6u l=31.6u
xcc_p_2 bp xp vss cap_rfcmim w=31.6u l=31.6u
xcc_p_3 bp xp vss cap_rfcmim w=31.6u l=31.6u
xcc_p_4 bp xp vss cap_rfcmim w=31.6u l=31.6u
xcc_n_1 bn xn vss cap_rfcmim w=31.6u l=31.6u
xcc_n_2 bn xn vss cap_rfcmim w=31.6u l=31.6u
xcc_n_3 bn xn vss cap_rfcmim w=31.6u l=31.6u
xcc_n_4 bn xn vss cap_rfcmim w=31.6u l=31.6u

* Varactors: PMOS with the gate on the coil end (DC vtune) and body, source and drain on x.
* x sits at vvar, 0.15 V, so the n-well stays reverse-biased under the swing at x (about
* 0.27 V either way at 1.0 Vppd). vtune 0.1 to 1.1 V moves the gate from depletion into
* accumulation, so the frequency falls as vtune rises. 140 um with the 2.83 nH coil puts
* the highest edge at 5.66 GHz.
xvar_p xp cp xp xp sg13_lv_pmos w=140u l=0.5u ng=28 as=42p ad=42p ps=280u pd=280u
xvar_n xn cn xn xn sg13_lv_pmos w=140u l=0.5u ng=28 as=42p ad=42p ps=280u pd=280u
* fixed part of the series capacitance, 0.35 pF as two cells; bottom plate on x
xcf_p_1 cp xp vss cap_rfcmim w=10.8u l=10.8u
xcf_p_2 cp xp vss cap_rfcmim w=10.8u l=10.8u
xcf_n_1 cn xn vss cap_rfcmim w=10.8u l=10.8u
xcf_n_2 cn xn vss cap_rfcmim w=10.8u l=10.8u
* Varactor bias, 2 kOhm from vvar: about 4 nV/rtHz of common-mode noise on the varactors at
* 1 MHz for about 5% of the tank loss. Above a few kOhm x follows the base's bias noise
* through the coupling cap, so a larger value does not help.
xrx_p vvar xp vss rppd w=0.5u l=3.76u
xrx_n vvar xn vss rppd w=0.5u l=3.76u

* Band bank in parallel with the varactor, 00 highest band. Each step is a fixed cap and a
* varactor in the main one's ratio, so every band keeps about the same vtune range.
* band0: 0.32 pF and a 25 um varactor
xcb0_p cp db0_p cap_cmim w=14.6u l=14.6u
xcb0_n cn db0_n cap_cmim w=14.6u l=14.6u
xvb0_p db0_p cp db0_p db0_p sg13_lv_pmos w=25u l=0.5u ng=5 as=7.5p ad=7.5p ps=50u pd=50u
xvb0_n db0_n cn db0_n db0_n sg13_lv_pmos w=25u l=0.5u ng=5 as=7.5p ad=7.5p ps=50u pd=50u
* band1: 0.65 pF and a 65 um varactor
xcb1_p cp db1_p cap_cmim w=20.8u l=20.8u
xcb1_n cn db1_n cap_cmim w=20.8u l=20.8u
xvb1_p db1_p cp db1_p db1_p sg13_lv_pmos w=65u l=0.5u ng=13 as=19.5p ad=19.5p ps=130u pd=130u
xvb1_n db1_n cn db1_n db1_n sg13_lv_pmos w=65u l=0.5u ng=13 as=19.5p ad=19.5p ps=130u pd=130u
* Switches from the band node to x, at 0.15 V, so a 1.2 V gate turns them on hard. 86 and
* 172 um: wider switches lose less in the lower bands but load the highest one more when
* open, and these balance the start-up margin at both ends (design notes, second tank).
xsb0_p db0_p band0 xp vss sg13_lv_nmos w=86u l=0.13u ng=17 as=25.8p ad=25.8p ps=172u pd=172u
xsb0_n db0_n band0 xn vss sg13_lv_nmos w=86u l=0.13u ng=17 as=25.8p ad=25.8p ps=172u pd=172u
xsb1_p db1_p band1 xp vss sg13_lv_nmos w=172u l=0.13u ng=34 as=51.6p ad=51.6p ps=344u pd=344u
xsb1_n db1_n band1 xn vss sg13_lv_nmos w=172u l=0.13u ng=34 as=51.6p ad=51.6p ps=344u pd=344u
* An open band node rests at 0.72 V (0.6 of vdd) through 20 kOhm. The coil end swings it
* about 0.69 V either way at 1.0 to 1.37 Vppd, so its junctions stay reverse-biased and its
* oxides under 1.5 V. Held at vdd it would reach 1.9 V. A PMOS gated by the band bit cuts
* the rest path of a closed switch, because vvar's 250 kOhm filter cannot take its current.
* The open band varactors tune too (40 and 80 MHz/V at band 00), so the rest path's noise is
* tuning noise: 200 kOhm gave about 40 nV/rtHz on the band nodes at 1 MHz. 20 kOhm costs about
* 4% of the tank loss at band 00, and the rest node is decoupled far below 1 MHz.
xrestsw0 rest0 band0 rest vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrestsw1 rest1 band1 rest vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpull0_p db0_p rest0 vss rhigh w=0.5u l=7.33u
xpull0_n db0_n rest0 vss rhigh w=0.5u l=7.33u
xpull1_p db1_p rest1 vss rhigh w=0.5u l=7.33u
xpull1_n db1_n rest1 vss rhigh w=0.5u l=7.33u
* Rest level, 0.6 of vdd at 6 uA, 20 pF: 170 kHz corner. At 0.67 an open band node peaked
* at 1.53 V (ss, -40 C, vdd 1.26 V). At 0.6 it peaks at 1.44 V there, below the main
* varactor (1.47 V) and a closed band switch's gate to x (1.45 V), which this level does not
* set, and dips to 0.05 V at vdd 1.14 V. A lower level gains the oxide row nothing and moves
* the band node toward the junction limit.
* top, 80 kOhm
xrest_top vdd rest vss rhigh w=0.5u l=29.3u
* bottom, 120 kOhm: 0.6 of vdd
xrest_bottom rest vss vss rhigh w=0.5u l=44u
xrest_filter1 rest vss cap_cmim w=81.5u l=81.5u
xrest_filter2 rest vss cap_cmim w=81.5u l=81.5u

.ends clapp_core
