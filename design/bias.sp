* Bias: mirror master, vbn filter, base and varactor bias, bias-good detector, enable driver
.subckt bias vcc vdd vss iref en enable vbn vbias vvar bias_ok

* mirror master, 20 uA at about 0.54 V
xmaster iref iref vss vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* vbn filter, 25 kOhm and about 30 pF: 210 kHz corner
xrf iref vbn vss rppd w=0.5u l=48u
* MOS decap keeps the tail's gate charge at enable from pulling vbn down
xdn1 vss vbn vss vss sg13_lv_nmos w=100u l=10u ng=10 as=30p ad=30p ps=206u pd=206u
xdn2 vss vbn vss vss sg13_lv_nmos w=100u l=10u ng=10 as=30p ad=30p ps=206u pd=206u
xdc vbn vss cap_cmim w=60u l=60u

* base bias, vcc less 50 mV: 500 Ohm and a 100 uA sink
xrbias vcc vbias vss rppd w=2u l=3.8u
xmbias vbias vbn sbias vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
xsbias sbias enable vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* decoupled to vcc, so the bases follow the collectors
xcbias vbias vcc cap_cmim w=36.5u l=36.5u

* varactor bias, a tenth of vcc, 15 uA divider
xrv_top vcc vvar_divider vss rhigh w=0.5u l=33u
xrv_bottom vvar_divider vss vss rppd w=0.5u l=19.5u
* Filter to vss, 250 kOhm and 40 pF of MIM in four plates: a 16 kHz corner, about 1 nV/rtHz at 1 MHz.
* A MOS cap would sit in depletion at 0.15 V, and one against vcc would pass vcc noise.
xrv_filter vvar_divider vvar vss rhigh w=0.5u l=92u
xcv1 vvar vss cap_cmim w=81.5u l=81.5u
xcv2 vvar vss cap_cmim w=81.5u l=81.5u
xcv3 vvar vss cap_cmim w=81.5u l=81.5u
xcv4 vvar vss cap_cmim w=81.5u l=81.5u

* Bias good: bias_ok rises once the reference is present and vbn has settled.
* settled: the filtered vbn against the unfiltered master, the master's side at 0.925 of
* the width, so compare falls with vbn about 3.5% below its final value. The 8 um devices
* keep the margin's mismatch near 0.07 uA against about 1 uA.
xfast_mirror source_gate iref vss vss sg13_lv_nmos w=3.7u l=8u as=1.11p ad=1.11p ps=8.0u pd=8.0u ; 0.925 of the slow side: 10.5 uA
xsource_diode source_gate source_gate vdd vdd sg13_lv_pmos w=12u l=4u as=3.6p ad=3.6p ps=24.6u pd=24.6u ; source_gate 0.57 V, 0.43 V at slow_cold
xsource_mirror compare source_gate vdd vdd sg13_lv_pmos w=12u l=4u as=3.6p ad=3.6p ps=24.6u pd=24.6u ; 1:1, 10.5 uA into compare
xslow_mirror compare vbn vss vss sg13_lv_nmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 11.5 uA when settled: compare 0.26 V
xsettled_n settled compare vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsettled_p settled compare vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* present: a third of the fast branch against a fixed 1.3 uA, so present trips near 37% of
* the reference. The settled side alone would rise with no reference: the source's 1 MOhm
* still gives 1 uA, and both sides then carry it in the same ratio.
xpresent_mirror present source_gate vdd vdd sg13_lv_pmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 3.5 uA: present 1.09 V, 0.12 V with no reference
xpresent_sink present vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.9u pd=0.9u ; 1.1 to 1.5 uA over the corners
* bias_ok: settled and present
xnand_settled_n ok_bar settled nand_mid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_present_n nand_mid present vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_settled_p ok_bar settled vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnand_present_p ok_bar present vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xoutput_n bias_ok ok_bar vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xoutput_p bias_ok ok_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* enable driver, about 0.4 pF of switch gates
xe1n enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xe1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xe2n enable enb vss vss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xe2p enable enb vdd vdd sg13_lv_pmos w=12u l=0.13u as=3.6p ad=3.6p ps=24.6u pd=24.6u
.ends bias
