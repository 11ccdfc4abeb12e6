* forgeclapp tracking: calibration in band 00 at one vtune end, then vtune ramped to the other
* end while the logic tracks. Each run sets vtune_level (where the search runs) with --at:
* make tracking (bench/tracking.mk), outside CI.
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
* As in the cal deck: trap at 4 ps (design notes, cal CPU time).
.option method=trap reltol=2e-3
* KLU: the same figures for about 7% less CPU (cal deck, highest edge, tt)
.option klu

* Stimulus: band 00 throughout; cal_done near 410 ns. The ramp starts at 430 ns and takes
* 1.5 us for the whole 1 V. Calibration leaves the code about 14 LSB away from where the
* other end needs it, and the logic steps at most once in 3 cycles (60 ns), so 14 steps need
* at least 840 ns; the 1.5 us leave room for a slope steeper than the average. 1 kOhm and
* 20 pF (20 ns) smooth the ramp's corners as a loop filter would.
.param band0_bit=0 band1_bit=0 band_time=1 vtune_end={1.2 - vtune_level} move_from=430n move_to=1930n
.param enable_time=5n cal_en_bit=1 code_level=0 kick_current=20u
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=0 code_time=0.5n band_initial_bit=0
.csparam stop=2130n
.csparam vtune_level={vtune_level}
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

* Probes
.control
save v(xdut.bp) v(xdut.bn) v(xdut.cp) v(xdut.cn) v(xdut.xcore.xp) v(xdut.xcore.xn) v(vtune)
save v(cal_done) v(vdd) v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4)
tran 4p $&stop 0 4p
let base = v(xdut.bp) - v(xdut.bn)
let code = (v(code_out0) + 2 * v(code_out1) + 4 * v(code_out2) + 8 * v(code_out3) + 16 * v(code_out4)) / v(vdd)
* varactor gate to well, both sides
let oxide_p = abs(v(xdut.cp) - v(xdut.xcore.xp))
let oxide_n = abs(v(xdut.cn) - v(xdut.xcore.xn))

* trace for the datasheet's curve: every 10 ns, the swing of a 5 ns window, the code and vtune
let from = 0
while from + 5n <= stop
  let to = from + 5n
  let piece = -1
  let code_now = -1
  let vtune_now = -1
  meas tran piece pp base from=$&from to=$&to
  meas tran code_now find code at=$&to
  meas tran vtune_now find v(vtune) at=$&from
  let from_ns = from / 1n
  echo "trace_ns $&from_ns swing_vppd $&piece code $&code_now vtune_v $&vtune_now"
  let from = from + 10n
end

* -1 marks a meas that failed
let done = -1
let done_low = -1
meas tran done when v(cal_done)=0.6 rise=1
if done < 0
  echo "error: cal_done never rose"
  quit 1
end
let done_ns = done / 1n
echo "done_ns = $&done_ns"
* cal_done must stay high while the logic tracks
let settled = done + 1n
meas tran done_low min v(cal_done) from=$&settled to=$&stop
echo "done_low_v = $&done_low"

* code on each clock cycle, read 10 ns after the rising edge
let cal_code = -1
let at = ceil(done / 20n) * 20n
meas tran cal_code find code at=$&at
let cal_code = floor(cal_code + 0.5)
echo "cal_code = $&cal_code"
let previous = cal_code
let steps = 0
let down_steps = 0
let up_steps = 0
while at < stop
  let now = -1
  let vtune_now = -1
  meas tran now find code at=$&at
  meas tran vtune_now find v(vtune) at=$&at
  let now = floor(now + 0.5)
  if now ne previous
    let step_ns = at / 1n
    * the step comes from the comparators' decision at the rising edge 30 ns before
    let seen_from = at - 35n
    let seen_to = at - 30n
    let seen = -1
    meas tran seen pp base from=$&seen_from to=$&seen_to
    echo "step at $&step_ns ns: code $&previous to $&now, vtune $&vtune_now V, swing $&seen Vppd before the decision"
    let steps = steps + 1
    if now < previous
      let down_steps = down_steps + 1
    else
      let up_steps = up_steps + 1
    end
    let previous = now
  end
  let at = at + 20n
end
echo "steps = $&steps"
echo "down_steps = $&down_steps"
echo "up_steps = $&up_steps"
echo "final_code = $&previous"

* swing in 5 ns windows (25 RF cycles) from 2 ns after cal_done
let swing_low = 10
let swing_high = 0
let low_ns = -1
let high_ns = -1
let from = done + 2n
while from + 5n <= stop
  let to = from + 5n
  let piece = -1
  meas tran piece pp base from=$&from to=$&to
  if piece < 0
    echo "error: swing not measured from $&from s"
    quit 1
  end
  if piece < swing_low
    let swing_low = piece
    let low_ns = from / 1n
  end
  if piece > swing_high
    let swing_high = piece
    let high_ns = from / 1n
  end
  let from = to
end
echo "swing_low_vppd = $&swing_low"
echo "swing_low_at_ns = $&low_ns"
echo "swing_high_vppd = $&swing_high"
echo "swing_high_at_ns = $&high_ns"
* swing at the end of the ramp's settling, last 5 ns
let swing_end = -1
let from = stop - 5n
meas tran swing_end pp base from=$&from to=$&stop
echo "swing_end_vppd = $&swing_end"

* varactor oxide after cal_done
let oxide_peak_p = -1
let oxide_peak_n = -1
meas tran oxide_peak_p max oxide_p from=$&done to=$&stop
meas tran oxide_peak_n max oxide_n from=$&done to=$&stop
let oxide_peak = oxide_peak_p
if oxide_peak_n > oxide_peak
  let oxide_peak = oxide_peak_n
end
echo "oxide_peak_v = $&oxide_peak"
let vtune_end_v = -1
meas tran vtune_end_v find v(vtune) at=$&stop
echo "vtune_end_v = $&vtune_end_v"

rusage all
* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc

.end
