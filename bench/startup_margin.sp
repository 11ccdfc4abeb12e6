* forgeclapp start-up margin: small-signal admittance at the bases, tail on and off, eight band edges
.include ../design/forgeclapp.sp
.include ../design/bias.sp
.include ../design/tail_dac.sp
.include ../design/clapp_core.sp
.include ../design/clapp_core_wires.sp
.include ../design/coil.sp
.include ../design/peak_detector.sp
.include ../design/comparator.sp
.include ../design/logic_driver.sp
.include ../design/lo_buffer.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.5 vdd_logic=1.2

* stimulus and device under test: the top level, en high at the operating point, code 10000
* from the logic drivers, band pins set by the probe through the fixture's 1 kOhm, no kick
.param vtune_level=0.1 vtune_end=0.1 move_from=1 move_to=2 enable_time=5n
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=1 code_time=0.5n band_initial_bit=1
.param band0_bit=0 band1_bit=0 band_time=1 cal_en_bit=0 code_level=16 kick_current=0
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

* fixture.sp and a cal_logic stand-in (no d_cosim in .op or .ac): code 10000, cal_done low
.subckt cal_logic clk en bias_ok cal_en cmp_upper cmp_lower band0 band1
+ code_in0 code_in1 code_in2 code_in3 code_in4 code0 code1 code2 code3 code4 cal_done
vcode0 code0 0 {code_bit0 * vdd_logic}
vcode1 code1 0 {code_bit1 * vdd_logic}
vcode2 code2 0 {code_bit2 * vdd_logic}
vcode3 code3 0 {code_bit3 * vdd_logic}
vcode4 code4 0 {code_bit4 * vdd_logic}
vdone cal_done 0 0
.ends cal_logic

* probes
.include startup_margin_probe.sp
.end
