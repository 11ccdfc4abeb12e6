* two-inverter logic driver
.subckt logic_driver vdd vss in out

* first stage, 3 um of gate on the bridge or comparator
xfirst_p middle in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfirst_n middle in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage, 0.5 pF in 0.19 ns at typical
xsecond_p out middle vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xsecond_n out middle vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends
