* StrongARM comparator, PMOS input, NAND set-reset latch
.subckt comparator vdd vss inp inn clk out

* Input filters, 2 kOhm and 1 pF on each side. The sources are unlike (det is a hold cap,
* rep a bare emitter), so without them the clock's kickback lands unequally and offsets
* the decision by about 40 mV.
xfilter_rp inp inp_filtered vss rppd w=1u l=7.2u
xfilter_rn inn inn_filtered vss rppd w=1u l=7.2u
xfilter_cp inp_filtered vss cap_cmim w=25.8u l=25.8u
xfilter_cn inn_filtered vss cap_cmim w=25.8u l=25.8u

* clock inverter, drives the tail and four reset gates
xclock_p clock_bar clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclock_n clock_bar clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail switch, 2u: 1 mV resolved in about 1 ns at typical
xtail tail clock_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, 2 um2 each: about 2.2 mV sigma offset, at most 25 fF per input
xinput_p drain_p inp_filtered tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinput_n drain_n inn_filtered tail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled pairs, minimum length for fast regeneration
xcross_pp latch_p latch_n drain_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_pn latch_n latch_p drain_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_np latch_p latch_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcross_nn latch_n latch_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to vss while clk is low, small: 10 ns to settle
xreset_dp drain_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_dn drain_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_lp latch_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_ln latch_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The latch nodes are buffered because a set-reset latch on them loads them by its state, which
* gave a 1 mV wrong decision at ff, 85 C. The buffers (1u over 0.3u) switch above the plateau
* that both nodes share before they split, so the set-reset latch sees no glitch.
xbuffer_pp reset_bar latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer_pn reset_bar latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffer_np set_bar latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuffer_nn set_bar latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NAND latch, inp above inn sets out; 1u drives one logic_driver
xnand_out_p1 out set_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_out_p2 out out_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_out_n1 out set_bar nand_out_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_out_n2 nand_out_mid out_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_bar_p1 out_bar reset_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_bar_p2 out_bar out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_bar_n1 out_bar reset_bar nand_bar_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_bar_n2 nand_bar_mid out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
