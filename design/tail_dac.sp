* Five-bit binary tail DAC with a fixed base leg, split into one half-leg per emitter
.subckt tail_dac vdd vss emp emn vbn code0 code1 code2 code3 code4 enable
* Every leg is a number of identical units (tail_unit), so the legs match by construction.
* Units a half-leg: base 15, bit 4 16, bit 3 8, bit 2 4, bit 1 2, bit 0 1 (92 in all).
* The same counts and the unit's width, switch ratio and dummy ratio head layout/draw.py;
* a rescale of the tail current is the unit's width here and there.
* Unit: w 3.43u l 0.5u sinks 62 uA at vbn. The base leg (1.9 mA) sits below the least current
* that calibration asks for, at the lowest band edge, and full scale (5.8 mA) above the largest.

* base leg, 0.95 mA a side
xbase_p01 emp vbn enable vss tail_unit
xbase_p02 emp vbn enable vss tail_unit
xbase_p03 emp vbn enable vss tail_unit
xbase_p04 emp vbn enable vss tail_unit
xbase_p05 emp vbn enable vss tail_unit
xbase_p06 emp vbn enable vss tail_unit
xbase_p07 emp vbn enable vss tail_unit
xbase_p08 emp vbn enable vss tail_unit
xbase_p09 emp vbn enable vss tail_unit
xbase_p10 emp vbn enable vss tail_unit
xbase_p11 emp vbn enable vss tail_unit
xbase_p12 emp vbn enable vss tail_unit
xbase_p13 emp vbn enable vss tail_unit
xbase_p14 emp vbn enable vss tail_unit
xbase_p15 emp vbn enable vss tail_unit
xbase_n01 emn vbn enable vss tail_unit
xbase_n02 emn vbn enable vss tail_unit
xbase_n03 emn vbn enable vss tail_unit
xbase_n04 emn vbn enable vss tail_unit
xbase_n05 emn vbn enable vss tail_unit
xbase_n06 emn vbn enable vss tail_unit
xbase_n07 emn vbn enable vss tail_unit
xbase_n08 emn vbn enable vss tail_unit
xbase_n09 emn vbn enable vss tail_unit
xbase_n10 emn vbn enable vss tail_unit
xbase_n11 emn vbn enable vss tail_unit
xbase_n12 emn vbn enable vss tail_unit
xbase_n13 emn vbn enable vss tail_unit
xbase_n14 emn vbn enable vss tail_unit
xbase_n15 emn vbn enable vss tail_unit
* bit 4, 1.0 mA a side
xbit4_p01 emp vbn on4 vss tail_unit
xbit4_p02 emp vbn on4 vss tail_unit
xbit4_p03 emp vbn on4 vss tail_unit
xbit4_p04 emp vbn on4 vss tail_unit
xbit4_p05 emp vbn on4 vss tail_unit
xbit4_p06 emp vbn on4 vss tail_unit
xbit4_p07 emp vbn on4 vss tail_unit
xbit4_p08 emp vbn on4 vss tail_unit
xbit4_p09 emp vbn on4 vss tail_unit
xbit4_p10 emp vbn on4 vss tail_unit
xbit4_p11 emp vbn on4 vss tail_unit
xbit4_p12 emp vbn on4 vss tail_unit
xbit4_p13 emp vbn on4 vss tail_unit
xbit4_p14 emp vbn on4 vss tail_unit
xbit4_p15 emp vbn on4 vss tail_unit
xbit4_p16 emp vbn on4 vss tail_unit
xbit4_n01 emn vbn on4 vss tail_unit
xbit4_n02 emn vbn on4 vss tail_unit
xbit4_n03 emn vbn on4 vss tail_unit
xbit4_n04 emn vbn on4 vss tail_unit
xbit4_n05 emn vbn on4 vss tail_unit
xbit4_n06 emn vbn on4 vss tail_unit
xbit4_n07 emn vbn on4 vss tail_unit
xbit4_n08 emn vbn on4 vss tail_unit
xbit4_n09 emn vbn on4 vss tail_unit
xbit4_n10 emn vbn on4 vss tail_unit
xbit4_n11 emn vbn on4 vss tail_unit
xbit4_n12 emn vbn on4 vss tail_unit
xbit4_n13 emn vbn on4 vss tail_unit
xbit4_n14 emn vbn on4 vss tail_unit
xbit4_n15 emn vbn on4 vss tail_unit
xbit4_n16 emn vbn on4 vss tail_unit
* bit 3, 0.5 mA a side
xbit3_p01 emp vbn on3 vss tail_unit
xbit3_p02 emp vbn on3 vss tail_unit
xbit3_p03 emp vbn on3 vss tail_unit
xbit3_p04 emp vbn on3 vss tail_unit
xbit3_p05 emp vbn on3 vss tail_unit
xbit3_p06 emp vbn on3 vss tail_unit
xbit3_p07 emp vbn on3 vss tail_unit
xbit3_p08 emp vbn on3 vss tail_unit
xbit3_n01 emn vbn on3 vss tail_unit
xbit3_n02 emn vbn on3 vss tail_unit
xbit3_n03 emn vbn on3 vss tail_unit
xbit3_n04 emn vbn on3 vss tail_unit
xbit3_n05 emn vbn on3 vss tail_unit
xbit3_n06 emn vbn on3 vss tail_unit
xbit3_n07 emn vbn on3 vss tail_unit
xbit3_n08 emn vbn on3 vss tail_unit
* bit 2, 0.25 mA a side
xbit2_p01 emp vbn on2 vss tail_unit
xbit2_p02 emp vbn on2 vss tail_unit
xbit2_p03 emp vbn on2 vss tail_unit
xbit2_p04 emp vbn on2 vss tail_unit
xbit2_n01 emn vbn on2 vss tail_unit
xbit2_n02 emn vbn on2 vss tail_unit
xbit2_n03 emn vbn on2 vss tail_unit
xbit2_n04 emn vbn on2 vss tail_unit
* bit 1, 0.12 mA a side
xbit1_p01 emp vbn on1 vss tail_unit
xbit1_p02 emp vbn on1 vss tail_unit
xbit1_n01 emn vbn on1 vss tail_unit
xbit1_n02 emn vbn on1 vss tail_unit
* bit 0, 62 uA a side
xbit0_p01 emp vbn on0 vss tail_unit
xbit0_n01 emn vbn on0 vss tail_unit

* bit gates: code AND enable, NAND then inverter on vdd
xnand4 off4 code4 enable vdd vss and_stage_nand
xnand3 off3 code3 enable vdd vss and_stage_nand
xnand2 off2 code2 enable vdd vss and_stage_nand
xnand1 off1 code1 enable vdd vss and_stage_nand
xnand0 off0 code0 enable vdd vss and_stage_nand
* inverters sized for 0.25 pF of switch gate and dummy (bit 4) down to 20 fF
xinverter4_n on4 off4 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.9p ad=0.6p ps=7.6u pd=5.0u
xinverter4_p on4 off4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.2p ps=11.6u pd=9.0u
xinverter3_n on3 off3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.3u
xinverter3_p on3 off3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=8.6u pd=4.3u
xinverter2_n on2 off2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinverter2_p on2 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinverter1_n on1 off1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinverter1_p on1 off1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xinverter0_n on0 off0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xinverter0_p on0 off0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends tail_dac

* One unit: current device on vbn, its switch in the source, and its charge dummy.
* Every gate stays on vbn and the unit is switched in its source, because an NMOS passing
* vbn from a 1.2 V gate would not turn on when cold.
* The charge dummy, 0.4 of the unit's width, has its gate on vbn and its source and drain
* on the switch gate. It gives back the channel charge that the unit draws from vbn as it
* turns on, so switching a leg moves vbn by a few mV, not 20.
* The switch is 0.75 of the unit's width and drops 19 mV, which keeps the mirror ratio.
.subckt tail_unit emitter vbn gate vss width=3.43u
xcurrent emitter vbn source vss sg13_lv_nmos w={width} l=0.5u
+ as={0.3u*width} ad={0.3u*width} ps={2*width+0.6u} pd={2*width+0.6u}
xswitch source gate vss vss sg13_lv_nmos w={0.75*width} l=0.13u
+ as={0.225u*width} ad={0.225u*width} ps={1.5*width+0.6u} pd={1.5*width+0.6u}
xcharge gate vbn gate vss sg13_lv_nmos w={0.4*width} l=0.5u
+ as={0.12u*width} ad={0.12u*width} ps={0.8*width+0.6u} pd={0.8*width+0.6u}
.ends tail_unit

.subckt and_stage_nand out a b vdd vss
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna out a mid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends and_stage_nand
