* forgeclapp cal: calibration at the highest band edge, then at the lowest, whole circuit with the logic co-simulated
.include ../design/forgeclapp.sp
.include ../design/bias.sp
.include ../design/tail_dac.sp
.include ../design/clapp_core.sp
.include ../design/coil.sp
.include ../design/peak_detector.sp
.include ../design/comparator.sp
.include ../design/logic_driver.sp
.include ../design/lo_buffer.sp
.include ../design/cal_logic.sp
.include wells.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
.option method=gear

* supplies
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1

* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

* vtune through the loop filter: 0.1 V (band 00 top), then 1.1 V (band 11 bottom) from 460 ns
vtune vtune_source 0 pwl(0 0.1 460n 0.1 461n 1.1)
rtune vtune_source vtune 1k
ctune vtune 0 20p

* logic inputs through 1 kOhm, 100 ps edges; the band change at 480 ns restarts the search
ven en_source 0 pulse(0 {vdd_logic} 5n 100p 100p 1 2)
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vband band_source 0 pulse(0 {vdd_logic} 480n 100p 100p 1 2)
rband0 band_source band0 1k
rband1 band_source band1 1k
vlow low 0 0
vhigh high 0 {vdd_logic}
rcal_en high cal_en 1k
rcode0 low code_in0 1k
rcode1 low code_in1 1k
rcode2 low code_in2 1k
rcode3 low code_in3 1k
rcode4 low code_in4 1k

xdut vcc vdd 0 en band0 band1 vtune iref clk cal_en code_in0 code_in1 code_in2 code_in3 code_in4
+ lo_p lo_n cal_done code_out0 code_out1 code_out2 code_out3 code_out4 forgeclapp
xwells xdut.xcore.xp xdut.xcore.xn xdut.xcore.db0_p xdut.xcore.db0_n xdut.xcore.db1_p xdut.xcore.db1_n 0 varactor_wells

* kick at enable, 1 ns of 20 uA into one tank node
ikick 0 xdut.bp pulse(0 20u 5n 100p 100p 1n 1)

* LO load: mixer port
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
* logic output loads
cdone cal_done 0 20f
ccode0 code_out0 0 20f
ccode1 code_out1 0 20f
ccode2 code_out2 0 20f
ccode3 code_out3 0 20f
ccode4 code_out4 0 20f

.control
save v(xdut.bp) v(xdut.bn) v(lo_p) v(lo_n) v(cal_done) i(vcc) i(vdd)
save v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(vdd)
tran 4p 990n 0 4p
let base = v(xdut.bp) - v(xdut.bn)
let lo = v(lo_p) - v(lo_n)
let supply = -(i(vcc) + i(vdd))
let code = (v(code_out0) + 2 * v(code_out1) + 4 * v(code_out2) + 8 * v(code_out3) + 16 * v(code_out4)) / v(vdd)

* highest band edge: band 00, vtune 0.1 V, from enable at 5 ns
meas tran done_high when v(cal_done)=0.6 rise=1
meas tran swing_high pp base from=440n to=460n
meas tran lo_high pp lo from=440n to=460n
meas tran supply_high avg supply from=440n to=460n
meas tran code_high find code at=460n
* lowest band edge: band 11, vtune 1.1 V, from the band change at 480 ns
meas tran done_low when v(cal_done)=0.6 rise=2
meas tran swing_low pp base from=970n to=990n
meas tran lo_low pp lo from=970n to=990n
meas tran supply_low avg supply from=970n to=990n
meas tran code_low find code at=990n

let cycles_high = (done_high - 5n) / 20n
let cycles_low = (done_low - 480n) / 20n
let itotal_high = supply_high * 1e3
let itotal_low = supply_low * 1e3
echo "cycles = $&cycles_high"
echo "cycles = $&cycles_low"
echo "swing_vppd = $&swing_high"
echo "swing_vppd = $&swing_low"
echo "lo_vppd = $&lo_high"
echo "lo_vppd = $&lo_low"
echo "itotal_ma = $&itotal_high"
echo "itotal_ma = $&itotal_low"
let code_high_word = floor(code_high + 0.5)
let code_low_word = floor(code_low + 0.5)
echo "final_code_high = $&code_high_word"
echo "final_code_low = $&code_low_word"
quit
.endc
.end
