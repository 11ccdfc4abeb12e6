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
.include ../design/cal_logic.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
.option method=gear

* stimulus and device under test: band 00, vtune 0.1 V, code 10000 from the pins, enable at 5 ns
.param vtune_level=0.1 vtune_end=0.1 move_from=1 move_to=2 enable_time=5n
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=0 code_time=0.5n band_initial_bit=0
.param band0_bit=0 band1_bit=0 band_time=1 cal_en_bit=0 code_level=16 kick_current=20u
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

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

* start-up envelope for the datasheet: base swing of each 1 ns window
let window = 0
while window < 50
  let from = window * 1n
  let to = from + 1n
  let piece = -1
  meas tran piece pp base from=$&from to=$&to
  echo "envelope_ns $&window swing_vppd $&piece"
  let window = window + 1
end
quit
.endc
.end
