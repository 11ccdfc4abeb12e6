* node_capacitance case: the good case with x of the n side named by Magic, as when the LVS match loses its name.
.subckt clapp_core vcc vdd vss bp bn cp cn emp emn vbias vvar band0 band1
X0 xp cp xp xp sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u
X1 net_n32_08_n61_6 cn net_n32_08_n61_6 net_n32_08_n61_6 sg13_lv_pmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.5u
X2 bp xp vss cap_rfcmim l=63.2u w=63.2u wfeed=2u
X3 bn net_n32_08_n61_6 vss cap_rfcmim l=63.2u w=63.2u wfeed=2u
X4 bp vbias vss rppd l=14.8u w=0.5u b=0
Cw0 vss xp 1.2e-14
Cw1 xp vss 3f
Cw2 vss net_n32_08_n61_6 1.5e-14
Cw3 bp xp 8e-15
Cw4 bn net_n32_08_n61_6 8e-15
Cw5 xp db0_p 2e-15
Cw6 bp vss 2.6e-14
Cw7 bn vss
+ 2.6e-14
Cw8 cp vss 7.5e-15
Cw9 cn vss 7.5e-15
Cw10 emp vss 3e-14
Cw11 emn vss 3e-14
Cw12 bp emp 2.5e-14
Cw13 bn emn 2.5e-14
Cw14 band0 vss 8e-15
Rfloat0 db0_p 0 1e15
.ends clapp_core
