cal_logic smoke test with a stand-in comparator
.include ../../design/cal_logic.sp
.param vdd_logic=1.2

* inputs
vclk clk_source 0 PULSE(0 {vdd_logic} 9.95n 100p 100p 9.9n 20n)
rclk clk_source clk 50
ven en_source 0 PWL(0 0 4.95n 0 5.05n {vdd_logic})
ren en_source en 50
vbias_ok bias_ok 0 {vdd_logic}
vcal_en cal_en 0 {vdd_logic}
vband0 band0_source 0 PWL(0 0 599.95n 0 600.05n {vdd_logic})
rband0 band0_source band0 50
vband1 band1 0 0
vcode_in4 code_in4 0 {vdd_logic}
vcode_in3 code_in3 0 0
vcode_in2 code_in2 0 0
vcode_in1 code_in1 0 0
vcode_in0 code_in0 0 0

xlogic clk en bias_ok cal_en cmp_upper cmp_lower band0 band1 code_in0 code_in1 code_in2 code_in3 code_in4
+ code0 code1 code2 code3 code4 cal_done cal_logic

* stand-in comparators
* cmp_upper is 1 above 10110 in band 00 and above 01101 in band 01, cmp_lower two codes
* lower (a dead band of two codes), each decided on the rising clock edge and held for
* the cycle like the StrongARM latch.
bcode code_value 0 V = 16*u(v(code4)-vdd_logic/2) + 8*u(v(code3)-vdd_logic/2)
+ + 4*u(v(code2)-vdd_logic/2) + 2*u(v(code1)-vdd_logic/2) + u(v(code0)-vdd_logic/2)
bthreshold threshold 0 V = 22 - 9*u(v(band0)-vdd_logic/2)
bdecision_upper decision_upper 0 V = vdd_logic*u(v(code_value)-v(threshold)-0.5)
bdecision_lower decision_lower 0 V = vdd_logic*u(v(code_value)-v(threshold)+1.5)
acompare_in [decision_upper decision_lower clk] [d_decision_upper d_decision_lower d_clk] compare_in
.model compare_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
acompare_upper d_decision_upper d_clk null null d_cmp_upper d_cmp_upper_n compare_latch
acompare_lower d_decision_lower d_clk null null d_cmp_lower d_cmp_lower_n compare_latch
.model compare_latch d_dff clk_delay=200p set_delay=200p reset_delay=200p rise_delay=10p fall_delay=10p ic=0
acompare_out [d_cmp_upper d_cmp_lower] [cmp_upper cmp_lower] compare_out
.model compare_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ input_load=1f t_rise=50p t_fall=50p

.control
save v(en) v(band0) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(code4)
let half = 0.6
let period = 20n

* search in band 00, then restart in band 01
tran 10p 1.2u 0 50p
let code = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

let t_en = -1
let t_done = -1
let t_band = -1
let t_done_low = -1
let t_redone = -1
meas tran t_en when v(en)=0.6 rise=1
meas tran t_done when v(cal_done)=0.6 rise=1
meas tran t_band when v(band0)=0.6 rise=1
meas tran t_done_low when v(cal_done)=0.6 fall=1
meas tran t_redone when v(cal_done)=0.6 rise=2
if t_en < 0 | t_done < 0 | t_band < 0 | t_done_low < 0 | t_redone < 0
  echo "error: an edge of en, band0 or cal_done is missing"
  quit 1
end

let final_code = -1
let idle_code = -1
let restart_code = -1
let at_idle = t_done_low + 1n
meas tran final_code find code at=$&t_done
meas tran idle_code find code at=$&at_idle
meas tran restart_code find code at=$&t_redone

* count the clock edges up to and including the one that raised cal_done
let cycles = ceil((t_done - t_en)/period)
let restart_cycles = ceil((t_redone - t_band)/period)
let done_ns = t_done/1n
echo "final_code = $&final_code"
echo "cycles = $&cycles"
echo "done_ns = $&done_ns"
echo "idle_code_after_band = $&idle_code"
echo "restart_code = $&restart_code"
echo "restart_cycles = $&restart_cycles"

* manual mode, code_in 10000
* Run it last, after a search that ends with code4 low: the library keeps its
* last outputs between runs and reports only changes against them, so code4
* would stay low here after a search that ended with it high.
alter vcal_en dc=0
tran 10p 1.2u 0 50p
let code = 16*(v(code4) gt half) + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

let t_code4 = -1
let manual_low = -1
let manual_high = -1
let manual_done = -1
meas tran t_code4 when v(code4)=0.6 rise=1
meas tran manual_low min code from=1n to=1.2u
meas tran manual_high max code from=1n to=1.2u
meas tran manual_done max v(cal_done)
if t_code4 < 0
  echo "error: code4 never rises in manual mode"
  quit 1
end
let manual_code4_ps = t_code4/1p
echo "manual_code4_ps = $&manual_code4_ps"
echo "manual_code_min = $&manual_low"
echo "manual_code_max = $&manual_high"
echo "manual_cal_done_max = $&manual_done"
.endc
.end
