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

* Stimulus
* supplies through 0.1 Ohm
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg
* vtune through 100 Ohm into 5 pF at the pin (0.5 ns), fast enough for the slope step
vtune vtune_source 0 pwl(0 {vtune_first} {step_at} {vtune_first} {step_at+100p} {vtune_second})
rtune vtune_source vtune 100
ctune vtune 0 5p
* logic inputs through 1 kOhm; en high from the start, so the tail is on at the operating point
vlow low 0 0
vhigh high 0 {vdd_logic}
ren high en 1k
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
rcal_en low cal_en 1k
vband0 band0_source 0 {band_bit0 * vdd_logic}
rband0 band0_source band0 1k
vband1 band1_source 0 {band_bit1 * vdd_logic}
rband1 band1_source band1 1k
vcode0 code0_source 0 {vdd_logic * (code - 2 * floor(code / 2))}
vcode1 code1_source 0 {vdd_logic * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_source 0 {vdd_logic * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_source 0 {vdd_logic * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_source 0 {vdd_logic * floor(code / 16)}
rcode0 code0_source code_in0 1k
rcode1 code1_source code_in1 1k
rcode2 code2_source code_in2 1k
rcode3 code3_source code_in3 1k
rcode4 code4_source code_in4 1k

* Device under test
xdut vcc vdd 0 en band0 band1 vtune iref clk cal_en code_in0 code_in1 code_in2 code_in3 code_in4
+ lo_p lo_n cal_done code_out0 code_out1 code_out2 code_out3 code_out4 forgeclapp
xwells xdut.xcore.xp xdut.xcore.xn xdut.xcore.db0_p xdut.xcore.db0_n xdut.xcore.db1_p xdut.xcore.db1_n 0 varactor_wells
* LO load: mixer port
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
cdone cal_done 0 20f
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
