* forgeclapp cal, one band edge; bench/cal.sh sets the edge's parameters and includes it after
* the models, the cells, forgeclapp.sp and cal_logic.sp.
* vtune_level, band0_bit, band1_bit, band_time: the stimulus (the band bits go to their level
* at band_time)
* start: what the cycles count from; window_from, stop: the swing window, just after cal_done
* and before the first tracking decision; restart: 1 where a band change must restart the search
.csparam start={start}
.csparam window_from={window_from}
.csparam stop={stop}
.csparam restart={restart}
* Trapezoidal: gear's numerical damping lowers the simulated swing, so the search ended one
* code higher with gear at 4 ps and two higher at 5 ps; trap gives the same code from 3 to
* 8 ps and needs fewer steps (design notes, cal CPU time).
.option method=trap reltol=2e-3
* KLU: the same figures for about 7% less CPU (cal deck, highest edge, tt)
.option klu

* stimulus and device under test; vtune holds still
.param vtune_end={vtune_level} move_from=1 move_to=2 enable_time=5n
.param cal_en_bit=1 code_level=0 kick_current=20u
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=0 code_time=0.5n
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

.control
save v(xdut.bp) v(xdut.bn) v(lo_p) v(lo_n) v(cal_done) i(vcc) i(vdd)
save v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(vdd) v(xdut.vbn)
tran 4p $&stop 0 4p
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
meas tran swing pp base from=$&window_from to=$&stop
meas tran lo_swing pp lo from=$&window_from to=$&stop
meas tran supply_avg avg supply from=$&window_from to=$&stop
meas tran code_final find code at=$&stop

if vbn < 0
  echo "cal: vbn not measured"
else
  let vbn_mv = vbn * 1e3
  echo "vbn_mv = $&vbn_mv"
end
if done < 0
  echo "cal: cal_done never rose"
else
  let cycles = (done - start) / 20n
  echo "cycles = $&cycles"
  * Without the restart the search would end 19.5 cycles after the band change.
  if restart > 0 and cycles < 20
    echo "cal: the band change did not restart the search"
  end
end
let measured = 1
if done < 0 or done > window_from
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
