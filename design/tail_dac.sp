* Five-bit binary tail DAC with a fixed base leg, split into one half-leg per emitter
.subckt tail_dac vdd vss emp emn vbn code0 code1 code2 code3 code4 enable band0 band1 unit=3.45u
* Every leg is a number of identical units, so the legs match by construction. The layout
* joins the sources of all of a half-leg's units and their switches, so its units are one
* device here and its switch segments one switch (ng = segments: the units go in pairs over
* one segment of 1.5 units' width, an odd unit over one of 0.75).
* The units are m copies of one unit, not ng fingers: the kit's model gives a device of 15
* fingers 10 fF less drain capacitance than 15 units, which are drawn apart, not sharing drains.
* Units a half-leg: base 17, band 2, bit 4 16, bit 3 8, bit 2 4, bit 1 2, bit 0 1 (100 in all).
* The same counts, the unit's width (unit), the switch ratio (0.75) and the dummy ratio (0.4)
* head layout/draw.py; a rescale of the tail current is unit here and there.
* Unit: w 3.45u l 0.5u sinks 65 uA at vbn. The base leg (2.2 mA) sits below the least current
* that calibration asks for (3.1 mA, code 7 at the lowest band edge, cal bench at tt on the
* second tank). Full scale with the band leg (6.5 mA) reaches 1.0 Vppd at the highest band
* edge at slow_cold, where the tank's stress rows are read.
* The band leg (0.26 mA) is on in band 00 alone, where the tank's resistance at the bases is
* lowest (214 against 240 Ohm at band 01, vtune 0.1 V, tank bench at tt). Ten units, as on the
* first tank, drove band 00 at vtune 1.1 V past 1.3 Vppd at the first code, and the LO buffer's
* pair stopped the tune run there.
* Every gate stays on vbn and every leg is switched in its source, because an NMOS passing
* vbn from a 1.2 V gate would not turn on when cold. The switch is 0.75 of its units' width
* and drops 19 mV, which keeps the mirror ratio.
* Each half-leg has a charge dummy, 0.4 of its width, with its gate on vbn and its source and
* drain on the leg's switch gate. It gives back the channel charge that the leg draws from vbn
* as it turns on, so switching a leg moves vbn by a few mV, not 20.
* Junctions: 0.3 um of diffusion beside each unit or switch finger.

* base leg, 1.1 mA a side: 17 units, 8 pair segments and one single
xbase_p_current emp vbn source_base_p vss sg13_lv_nmos w={unit} l=0.5u m=17
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbase_p_switch source_base_p enable vss vss sg13_lv_nmos w={17*0.75*unit} l=0.13u ng=9
+ as={17*0.225u*unit} ad={17*0.225u*unit} ps={17*1.5*unit+9*0.6u} pd={17*1.5*unit+9*0.6u}
xbase_p_charge enable vbn enable vss sg13_lv_nmos w={17*0.4*unit} l=0.5u
+ as={17*0.12u*unit} ad={17*0.12u*unit} ps={17*0.8*unit} pd={17*0.8*unit}
xbase_n_current emn vbn source_base_n vss sg13_lv_nmos w={unit} l=0.5u m=17
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbase_n_switch source_base_n enable vss vss sg13_lv_nmos w={17*0.75*unit} l=0.13u ng=9
+ as={17*0.225u*unit} ad={17*0.225u*unit} ps={17*1.5*unit+9*0.6u} pd={17*1.5*unit+9*0.6u}
xbase_n_charge enable vbn enable vss sg13_lv_nmos w={17*0.4*unit} l=0.5u
+ as={17*0.12u*unit} ad={17*0.12u*unit} ps={17*0.8*unit} pd={17*0.8*unit}
* band leg, 0.13 mA a side: 2 units, one pair segment
xband_p_current emp vbn source_band_p vss sg13_lv_nmos w={unit} l=0.5u m=2
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xband_p_switch source_band_p band_on vss vss sg13_lv_nmos w={2*0.75*unit} l=0.13u ng=1
+ as={2*0.225u*unit} ad={2*0.225u*unit} ps={2*1.5*unit+1*0.6u} pd={2*1.5*unit+1*0.6u}
xband_p_charge band_on vbn band_on vss sg13_lv_nmos w={2*0.4*unit} l=0.5u
+ as={2*0.12u*unit} ad={2*0.12u*unit} ps={2*0.8*unit} pd={2*0.8*unit}
xband_n_current emn vbn source_band_n vss sg13_lv_nmos w={unit} l=0.5u m=2
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xband_n_switch source_band_n band_on vss vss sg13_lv_nmos w={2*0.75*unit} l=0.13u ng=1
+ as={2*0.225u*unit} ad={2*0.225u*unit} ps={2*1.5*unit+1*0.6u} pd={2*1.5*unit+1*0.6u}
xband_n_charge band_on vbn band_on vss sg13_lv_nmos w={2*0.4*unit} l=0.5u
+ as={2*0.12u*unit} ad={2*0.12u*unit} ps={2*0.8*unit} pd={2*0.8*unit}
* bit 4, 1.04 mA a side: 16 units, 8 segments
xbit4_p_current emp vbn source_bit4_p vss sg13_lv_nmos w={unit} l=0.5u m=16
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit4_p_switch source_bit4_p on4 vss vss sg13_lv_nmos w={16*0.75*unit} l=0.13u ng=8
+ as={16*0.225u*unit} ad={16*0.225u*unit} ps={16*1.5*unit+8*0.6u} pd={16*1.5*unit+8*0.6u}
xbit4_p_charge on4 vbn on4 vss sg13_lv_nmos w={16*0.4*unit} l=0.5u
+ as={16*0.12u*unit} ad={16*0.12u*unit} ps={16*0.8*unit} pd={16*0.8*unit}
xbit4_n_current emn vbn source_bit4_n vss sg13_lv_nmos w={unit} l=0.5u m=16
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit4_n_switch source_bit4_n on4 vss vss sg13_lv_nmos w={16*0.75*unit} l=0.13u ng=8
+ as={16*0.225u*unit} ad={16*0.225u*unit} ps={16*1.5*unit+8*0.6u} pd={16*1.5*unit+8*0.6u}
xbit4_n_charge on4 vbn on4 vss sg13_lv_nmos w={16*0.4*unit} l=0.5u
+ as={16*0.12u*unit} ad={16*0.12u*unit} ps={16*0.8*unit} pd={16*0.8*unit}
* bit 3, 0.52 mA a side: 8 units, 4 segments
xbit3_p_current emp vbn source_bit3_p vss sg13_lv_nmos w={unit} l=0.5u m=8
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit3_p_switch source_bit3_p on3 vss vss sg13_lv_nmos w={8*0.75*unit} l=0.13u ng=4
+ as={8*0.225u*unit} ad={8*0.225u*unit} ps={8*1.5*unit+4*0.6u} pd={8*1.5*unit+4*0.6u}
xbit3_p_charge on3 vbn on3 vss sg13_lv_nmos w={8*0.4*unit} l=0.5u
+ as={8*0.12u*unit} ad={8*0.12u*unit} ps={8*0.8*unit} pd={8*0.8*unit}
xbit3_n_current emn vbn source_bit3_n vss sg13_lv_nmos w={unit} l=0.5u m=8
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit3_n_switch source_bit3_n on3 vss vss sg13_lv_nmos w={8*0.75*unit} l=0.13u ng=4
+ as={8*0.225u*unit} ad={8*0.225u*unit} ps={8*1.5*unit+4*0.6u} pd={8*1.5*unit+4*0.6u}
xbit3_n_charge on3 vbn on3 vss sg13_lv_nmos w={8*0.4*unit} l=0.5u
+ as={8*0.12u*unit} ad={8*0.12u*unit} ps={8*0.8*unit} pd={8*0.8*unit}
* bit 2, 0.26 mA a side: 4 units, 2 segments
xbit2_p_current emp vbn source_bit2_p vss sg13_lv_nmos w={unit} l=0.5u m=4
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit2_p_switch source_bit2_p on2 vss vss sg13_lv_nmos w={4*0.75*unit} l=0.13u ng=2
+ as={4*0.225u*unit} ad={4*0.225u*unit} ps={4*1.5*unit+2*0.6u} pd={4*1.5*unit+2*0.6u}
xbit2_p_charge on2 vbn on2 vss sg13_lv_nmos w={4*0.4*unit} l=0.5u
+ as={4*0.12u*unit} ad={4*0.12u*unit} ps={4*0.8*unit} pd={4*0.8*unit}
xbit2_n_current emn vbn source_bit2_n vss sg13_lv_nmos w={unit} l=0.5u m=4
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit2_n_switch source_bit2_n on2 vss vss sg13_lv_nmos w={4*0.75*unit} l=0.13u ng=2
+ as={4*0.225u*unit} ad={4*0.225u*unit} ps={4*1.5*unit+2*0.6u} pd={4*1.5*unit+2*0.6u}
xbit2_n_charge on2 vbn on2 vss sg13_lv_nmos w={4*0.4*unit} l=0.5u
+ as={4*0.12u*unit} ad={4*0.12u*unit} ps={4*0.8*unit} pd={4*0.8*unit}
* bit 1, 0.13 mA a side: 2 units, 1 segment
xbit1_p_current emp vbn source_bit1_p vss sg13_lv_nmos w={unit} l=0.5u m=2
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit1_p_switch source_bit1_p on1 vss vss sg13_lv_nmos w={2*0.75*unit} l=0.13u ng=1
+ as={2*0.225u*unit} ad={2*0.225u*unit} ps={2*1.5*unit+1*0.6u} pd={2*1.5*unit+1*0.6u}
xbit1_p_charge on1 vbn on1 vss sg13_lv_nmos w={2*0.4*unit} l=0.5u
+ as={2*0.12u*unit} ad={2*0.12u*unit} ps={2*0.8*unit} pd={2*0.8*unit}
xbit1_n_current emn vbn source_bit1_n vss sg13_lv_nmos w={unit} l=0.5u m=2
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit1_n_switch source_bit1_n on1 vss vss sg13_lv_nmos w={2*0.75*unit} l=0.13u ng=1
+ as={2*0.225u*unit} ad={2*0.225u*unit} ps={2*1.5*unit+1*0.6u} pd={2*1.5*unit+1*0.6u}
xbit1_n_charge on1 vbn on1 vss sg13_lv_nmos w={2*0.4*unit} l=0.5u
+ as={2*0.12u*unit} ad={2*0.12u*unit} ps={2*0.8*unit} pd={2*0.8*unit}
* bit 0, 65 uA a side: 1 unit over a single segment
xbit0_p_current emp vbn source_bit0_p vss sg13_lv_nmos w={unit} l=0.5u m=1
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit0_p_switch source_bit0_p on0 vss vss sg13_lv_nmos w={1*0.75*unit} l=0.13u ng=1
+ as={1*0.225u*unit} ad={1*0.225u*unit} ps={1*1.5*unit+1*0.6u} pd={1*1.5*unit+1*0.6u}
xbit0_p_charge on0 vbn on0 vss sg13_lv_nmos w={1*0.4*unit} l=0.5u
+ as={1*0.12u*unit} ad={1*0.12u*unit} ps={1*0.8*unit} pd={1*0.8*unit}
xbit0_n_current emn vbn source_bit0_n vss sg13_lv_nmos w={unit} l=0.5u m=1
+ as={0.3u*unit} ad={0.3u*unit} ps={2*unit+0.6u} pd={2*unit+0.6u}
xbit0_n_switch source_bit0_n on0 vss vss sg13_lv_nmos w={1*0.75*unit} l=0.13u ng=1
+ as={1*0.225u*unit} ad={1*0.225u*unit} ps={1*1.5*unit+1*0.6u} pd={1*1.5*unit+1*0.6u}
xbit0_n_charge on0 vbn on0 vss sg13_lv_nmos w={1*0.4*unit} l=0.5u
+ as={1*0.12u*unit} ad={1*0.12u*unit} ps={1*0.8*unit} pd={1*0.8*unit}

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
* band leg gate: enable and band 00
xband_nor_a top_band band0 band_nor_mid vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xband_nor_b band_nor_mid band1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xband_nor_na top_band band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xband_nor_nb top_band band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xnand_band off_band top_band enable vdd vss and_stage_nand
xinverter_band_n band_on off_band vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.6p ad=0.3p ps=4.6u pd=2.3u
xinverter_band_p band_on off_band vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=8.6u pd=4.3u
.ends tail_dac

.subckt and_stage_nand out a b vdd vss
xmpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmna out a mid vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends and_stage_nand
