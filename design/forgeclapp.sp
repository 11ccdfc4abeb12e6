* forgeclapp top level
.subckt forgeclapp vcc vdd vss en band0 band1 vtune iref clk cal_en
+ code_in0 code_in1 code_in2 code_in3 code_in4 lo_p lo_n cal_done
+ code_out0 code_out1 code_out2 code_out3 code_out4

* bias and tail
xbias vcc vdd vss iref en enable vbn vbias vvar bias_ok bias
xdac vdd vss emp emn vbn code_out0 code_out1 code_out2 code_out3 code_out4 enable band0 band1 tail_dac

* tank
xcore vcc vdd vss bp bn cp cn emp emn vbias vvar band0 band1 clapp_core
xcore_wires xcore.xp xcore.xn vss clapp_core_wires
xcoil cp cn ct coil
* 50 Ohm from vtune to the centre tap. It adds loss to the in-phase mode only, which
* matters when a loop filter grounds vtune at RF.
xrtune vtune ct vss rppd w=2u l=0.4u

* swing loop
xdetector vcc vss bp bn vbn det rep_upper rep_lower peak_detector
* cmp_upper is high above about 0.83 Vppd, cmp_lower above about 0.76 Vppd
xcomparator_upper vdd vss det rep_upper clk cmp_upper_raw comparator
xcmp_upper_driver vdd vss cmp_upper_raw cmp_upper logic_driver
xcomparator_lower vdd vss det rep_lower clk cmp_lower_raw comparator
xcmp_lower_driver vdd vss cmp_lower_raw cmp_lower logic_driver
xlogic clk en bias_ok cal_en cmp_upper cmp_lower band0 band1 code_in0 code_in1 code_in2 code_in3 code_in4
+ code_raw0 code_raw1 code_raw2 code_raw3 code_raw4 done_raw cal_logic
xcode_driver0 vdd vss code_raw0 code_out0 logic_driver
xcode_driver1 vdd vss code_raw1 code_out1 logic_driver
xcode_driver2 vdd vss code_raw2 code_out2 logic_driver
xcode_driver3 vdd vss code_raw3 code_out3 logic_driver
xcode_driver4 vdd vss code_raw4 code_out4 logic_driver
xdone_driver vdd vss done_raw cal_done logic_driver

* LO output
xbuffer vcc vss bp bn lo_p lo_n vbn enable lo_buffer

* wire estimate between the cells: 100 um base runs to the detector and buffer, 100 um
* emitter runs to the DAC, 200 um coil ends
cwire_bp bp vss 10f
cwire_bn bn vss 10f
cwire_emp emp vss 10f
cwire_emn emn vss 10f
cwire_cp cp vss 20f
cwire_cn cn vss 20f
* 200 um vtune and code routes
cwire_ct ct vss 20f
cwire_code4 code_out4 vss 20f
cwire_code3 code_out3 vss 20f
cwire_code2 code_out2 vss 20f
cwire_code1 code_out1 vss 20f
cwire_code0 code_out0 vss 20f
.ends forgeclapp
