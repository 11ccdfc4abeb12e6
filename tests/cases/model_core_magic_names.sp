* clapp_core in Magic's naming, cut down: one device or wire of each kind the model picks
.subckt clapp_core vcc vdd vss bp bn cp cn emp emn vbias vvar band0 band1
X1 vcc bp emp vss npn13g2 nx=1
X2 vcc bp emp vss npn13g2 nx=1
X3 bp emp vss cap_rfcmim l=12.5u w=12.5u wfeed=2u
X4 emp vss vss cap_rfcmim l=12.5u w=12.5u wfeed=2u
X5 emp vss vss rppd l=60u w=0.5u b=0
X6 bp vbias vss rppd l=14.8u w=0.5u b=0
X7 bp xp vss cap_rfcmim l=31.6u w=31.6u wfeed=2u
X8 xp cp xp xp sg13_lv_pmos l=0.5u w=5u m=28
X9 db0_p band0 xp vss sg13_lv_nmos l=0.13u w=5.055u m=17
X10 db0_p rest0 vss rhigh l=7.33u w=0.5u b=0
X11 rest band0 rest0 vdd sg13_lv_pmos l=0.13u w=4u m=1
X12 vcc bn emn vss npn13g2 nx=1
X13 bn xn vss cap_rfcmim l=31.6u w=31.6u wfeed=2u
X14 db0_n rest0 vss rhigh l=7.33u w=0.5u b=0
Cw1 bp emp 5.7e-14
Cw2 bp bn 1e-16
Cw3 xp vss 6e-15
Cw4 band0 band1 1e-14
Cw5 cp db0_n 2e-16
.ends clapp_core
