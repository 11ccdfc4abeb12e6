* forgeclapp cal_late: calibration at the highest band edge with the reference arriving after enable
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
.include ../design/cal_logic.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.5 vdd_logic=1.2
.option method=gear

* stimulus and device under test: band 00, vtune 0.1 V
.param vtune_level=0.1 vtune_end=0.1 move_from=1 move_to=2 enable_time=5n
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=0 code_time=0.5n band_initial_bit=0
.param band0_bit=0 band1_bit=0 band_time=1 cal_en_bit=1 code_level=0 kick_current=20u
.include fixture.sp
* late reference: 0 until 100 ns, then 20 uA within 1 ns, 1 MOhm of source resistance
iref vcc iref pwl(0 0 100n 0 101n 20u)
rref vcc iref 1meg

.control
save v(xdut.bp) v(xdut.bn) v(xdut.bias_ok) v(xdut.vbn) v(cal_done) v(vdd)
save v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
* bias_ok near 2.4 us, then 96 cycles of settling and about 21 of search
tran 4p 5.2u 0 4p
let base = v(xdut.bp) - v(xdut.bn)
let code = (v(code_out0) + 2 * v(code_out1) + 4 * v(code_out2) + 8 * v(code_out3) + 16 * v(code_out4)) / v(vdd)

let vdd_level = -1
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2

* -1 marks a meas that failed
let bias_ok_t = -1
meas tran bias_ok_t when v(xdut.bias_ok)=$&half rise=1
let done_t = -1
meas tran done_t when v(cal_done)=$&half rise=1
let vbn_final = -1
meas tran vbn_final find v(xdut.vbn) at=5.19u

if bias_ok_t < 0
  echo "cal_late: bias_ok never rose"
else
  let bias_ok_ns = bias_ok_t * 1e9
  echo "bias_ok_ns = $&bias_ok_ns"
end

if done_t < 0
  echo "cal_late: cal_done never rose"
  let early_done = 0
else
  let done_ns = done_t * 1e9
  echo "done_ns = $&done_ns"
  let early_done = 0
  if bias_ok_t < 0 or done_t < bias_ok_t
    let early_done = 1
  end
  if bias_ok_t > 0
    let done_after_bias_ns = (done_t - bias_ok_t) * 1e9
    let cycles = (done_t - bias_ok_t) / 20n
    echo "done_after_bias_ns = $&done_after_bias_ns"
    echo "cycles = $&cycles"
  end

  let code_time = done_t + 1n
  let code_done = -1
  meas tran code_done find code at=$&code_time
  if code_done < -0.5
    echo "cal_late: code after cal_done not measured"
  else
    let final_code = floor(code_done + 0.5)
    echo "final_code = $&final_code"
  end

  let swing_from = done_t + 20n
  let swing_to = done_t + 40n
  let swing = -1
  meas tran swing pp base from=$&swing_from to=$&swing_to
  if swing < 0
    echo "cal_late: swing after cal_done not measured"
  else
    echo "swing_vppd = $&swing"
  end

  let vbn_done = -1
  meas tran vbn_done find v(xdut.vbn) at=$&done_t
  if vbn_done < 0
    echo "cal_late: vbn at cal_done not measured"
  else
    let vbn_at_done_mv = vbn_done * 1e3
    echo "vbn_at_done_mv = $&vbn_at_done_mv"
  end
end
echo "early_done = $&early_done"

if vbn_final < 0
  echo "cal_late: vbn at the end not measured"
else
  let vbn_final_mv = vbn_final * 1e3
  echo "vbn_final_mv = $&vbn_final_mv"
end

* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc
.end
