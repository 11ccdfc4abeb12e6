* forgeclapp model: one whole-circuit transient for the model bench. model/decks.py includes
* it after the models, the cells, forgeclapp.sp and cal_logic.sp, with .param lines for
* band_bit0, band_bit1, code (0 to 31), vtune_first, vtune_second, step_at, ic_coil (the
* coil ends' offset that .ic sets), window_from, window_to, second_from and stop. An edge
* run keeps vtune still (step_at past stop); a slope run steps it by 0.1 V.
* The run starts from .ic near its final swing, since it measures frequency and swing, not
* start-up. The code comes from the pins with cal_en low.
.option method=trap reltol=2e-3
.csparam window_from={window_from}
.csparam window_to={window_to}
.csparam second_from={second_from}
.csparam stop={stop}

* stimulus and device under test: en high from the start, so that the tail is on at the
* operating point; code from the pins at once; vtune through 100 Ohm into 5 pF (0.5 ns), fast
* enough for the slope step
.param vtune_level={vtune_first} vtune_end={vtune_second} move_from={step_at} move_to={step_at+100p}
.param tune_resistance=100 tune_capacitance=5p en_initial_bit=1 enable_time=0
.param band0_bit={band_bit0} band1_bit={band_bit1} band_initial_bit=1 band_time=0 cal_en_bit=0
.param code_level={code} code_time=0 kick_current=0
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

* Start near the final swing. A node held through the operating point is a DC state of the
* loop, which does not ring, so the coil ends are held apart instead: the coil's series loss
* then carries a DC current that rings the tank when released, ic_coil / r_half.
.ic v(xdut.cp)={vtune_first + ic_coil} v(xdut.cn)={vtune_first - ic_coil}

* Probes
* frequency over 12 periods in each window (2.8 ns at 4.3 GHz), swing over the window
.control
save v(xdut.bp) v(xdut.bn) i(vcc)
tran 4p $&stop 0 4p
let base = v(xdut.bp) - v(xdut.bn)
let first_edge = -1
let last_edge = -1
let swing = -1
meas tran swing pp base from=$&window_from to=$&window_to
meas tran first_edge when base=0 rise=1 from=$&window_from
meas tran last_edge when base=0 rise=13 from=$&window_from
if first_edge < 0 or last_edge < 0 or last_edge > window_to + 1n
  echo "model_edge: no oscillation in the first window"
else
  let f_first = 12 / (last_edge - first_edge)
  echo "model_edge first f_hz = $&f_first swing_vppd = $&swing"
end
if second_from > 0
  let swing_second = -1
  let first_second = -1
  let last_second = -1
  meas tran swing_second pp base from=$&second_from to=$&stop
  meas tran first_second when base=0 rise=1 from=$&second_from
  meas tran last_second when base=0 rise=13 from=$&second_from
  if first_second < 0 or last_second < 0
    echo "model_edge: no oscillation in the second window"
  else
    let f_second = 12 / (last_second - first_second)
    echo "model_edge second f_hz = $&f_second swing_vppd = $&swing_second"
  end
end
* envelope, for reading the settling
let t_probe = 2n
while t_probe < stop - 0.5n
  let t_end = t_probe + 1n
  meas tran env pp base from=$&t_probe to=$&t_end
  echo "model_edge envelope $&t_probe $&env"
  let t_probe = t_probe + 1n
end
quit
.endc
