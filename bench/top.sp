* forgeclapp top: whole circuit from enable, code 10000 from the pins, highest band edge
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
.include wells.sp
.include ../design/cal_logic.sp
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

* vtune 0.1 V through the loop filter, whose capacitor grounds the pin at RF
vtune vtune_source 0 0.1
rtune vtune_source vtune 1k
ctune vtune 0 20p

* logic inputs through 1 kOhm, 100 ps edges
ven en_source 0 pulse(0 {vdd_logic} 5n 100p 100p 1 2)
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vlow low 0 0
vhigh high 0 {vdd_logic}
rband0 low band0 1k
rband1 low band1 1k
rcal_en low cal_en 1k
rcode0 low code_in0 1k
rcode1 low code_in1 1k
rcode2 low code_in2 1k
rcode3 low code_in3 1k
rcode4 high code_in4 1k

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

.control
save v(xdut.bp) v(xdut.bn) v(lo_p) v(lo_n) v(xdut.vbn)
tran 2p 50n 0 2p
let base = v(xdut.bp) - v(xdut.bn)
let lo = v(lo_p) - v(lo_n)
meas tran swing_vppd pp base from=45n to=50n
meas tran lo_vppd pp lo from=45n to=50n
meas tran bp_vpp pp v(xdut.bp) from=45n to=50n
meas tran bn_vpp pp v(xdut.bn) from=45n to=50n
let common = v(xdut.bp) + v(xdut.bn)
meas tran common_vpp pp common from=45n to=50n
meas tran first_edge when base=0 rise=1 from=45n
meas tran last_edge when base=0 rise=21 from=45n
meas tran vbn_before find v(xdut.vbn) at=4.9n
meas tran vbn_low min v(xdut.vbn) from=5n to=30n
let threshold = 0.45 * swing_vppd
meas tran t90_abs when base=threshold rise=1 from=5n
let t90_ns = (t90_abs - 5e-9) * 1e9
let f_ghz = 20 / (last_edge - first_edge) / 1e9
let vbn_dip_mv = (vbn_before - vbn_low) * 1e3
let balance = bp_vpp / bn_vpp
let common_ratio = common_vpp / swing_vppd
echo "t90_ns = $&t90_ns"
echo "f_ghz = $&f_ghz"
echo "vbn_dip_mv = $&vbn_dip_mv"
echo "balance = $&balance"
echo "common_ratio = $&common_ratio"
quit
.endc
.end
