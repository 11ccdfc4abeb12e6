* forgeclapp cal, highest band edge: band 00, vtune 0.1 V, calibration from enable at 5 ns
* bench/cal.sh includes it after the models, the cells, forgeclapp.sp and cal_logic.sp.
.param vtune_level=0.1 band_time=1
.option method=gear

* stimulus and device under test
.include cal_circuit.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

.control
save v(xdut.bp) v(xdut.bn) v(lo_p) v(lo_n) v(cal_done) i(vcc) i(vdd)
save v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(vdd) v(xdut.vbn)
* the search ends about 405 ns after enable; window 10 to 30 ns after that
* The 4 ps cap holds the figures: with 6 ps the high edge ends one code higher.
tran 4p 440n 0 4p
let base = v(xdut.bp) - v(xdut.bn)
let lo = v(lo_p) - v(lo_n)
let supply = -(i(vcc) + i(vdd))
let code = (v(code_out0) + 2 * v(code_out1) + 4 * v(code_out2) + 8 * v(code_out3) + 16 * v(code_out4)) / v(vdd)

* -1 marks a meas that failed
let vbn = -1
let done = -1
let swing = -1
let lo_swing = -1
let supply_avg = -1
let code_final = -1
* mismatch sample: the mirror's gate before enable
meas tran vbn find v(xdut.vbn) at=4n
meas tran done when v(cal_done)=0.6 rise=1
meas tran swing pp base from=420n to=440n
meas tran lo_swing pp lo from=420n to=440n
meas tran supply_avg avg supply from=420n to=440n
meas tran code_final find code at=440n

if vbn < 0
  echo "cal: vbn not measured"
else
  let vbn_mv = vbn * 1e3
  echo "vbn_mv = $&vbn_mv"
end
if done < 0
  echo "cal: cal_done never rose"
else
  let cycles = (done - 5n) / 20n
  echo "cycles = $&cycles"
end
let measured = 1
if done < 0 or done > 420n
  echo "cal: the swing window does not follow cal_done"
  let measured = 0
end
if swing < 0 or lo_swing < 0 or supply_avg < 0 or code_final < 0
  echo "cal: swing, current or code not measured"
  let measured = 0
end
if measured > 0
  let itotal_ma = supply_avg * 1e3
  let final_code = floor(code_final + 0.5)
  echo "swing_vppd = $&swing"
  echo "lo_vppd = $&lo_swing"
  echo "itotal_ma = $&itotal_ma"
  echo "final_code = $&final_code"
end
* simulator statistics
rusage all
* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc
