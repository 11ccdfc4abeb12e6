* forgeclapp swing_drift: base swing at code 10000, held at the pins, in one band at one vtune end
* Each run sets band (0 to 3, band1 and band0 as its bits) and vtune_level with --at: make swing-drift.
.include ../design/bias.sp
.include ../design/tail_dac.sp
.include ../design/clapp_core.sp
.include ../design/clapp_core_wires.sp
.include ../design/coil.sp
.include ../design/peak_detector.sp
.include ../design/lo_buffer.sp
.include wells.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.5 vdd_logic=1.2
.param band_bit1={floor(band / 2)} band_bit0={band - 2 * floor(band / 2)}
.csparam band={band}
.csparam vtune_level={vtune_level}
.option method=gear

* Stimulus
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1
iref vcc iref 20u
rref vcc iref 1meg
vtune vtune_source 0 {vtune_level}
rtune vtune_source vtune 1k
ctune vtune 0 20p
ven en_source 0 pulse(0 {vdd_logic} 1n 100p 100p 1 2)
ren en_source en 1k
* band bits and code 10000 through 1 kOhm
vband0 band0_source 0 {band_bit0 * vdd_logic}
rband0 band0_source band0 1k
vband1 band1_source 0 {band_bit1 * vdd_logic}
rband1 band1_source band1 1k
vlow low 0 0
vhigh high 0 {vdd_logic}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
* kick at enable, 200 uA for 1 ns
ikick 0 bp pulse(0 200u 1n 100p 100p 1n 1)

* Device under test
.include analog_top.sp

* Probes
.control
save v(bp) v(bn)
tran 2p 146n 0 2p
let wave = v(bp) - v(bn)

* -1 marks a meas that failed
* The swing still falls by 1 to 2% from 40 to 140 ns after enable, so it is read 140 to
* 145 ns after enable, and 50 ns earlier to show what is left of that fall.
let swing = -1
meas tran swing pp wave from=141n to=146n
let swing_early = -1
meas tran swing_early pp wave from=91n to=96n
* frequency over 20 periods from 141 ns
let first_rise = -1
meas tran first_rise when wave=0 rise=1 td=141n
let last_rise = -1
meas tran last_rise when wave=0 rise=21 td=141n

let band_level = band
let tune_level = vtune_level
let bit1 = floor(band_level / 2)
let bit0 = band_level - 2 * bit1
if swing < 0
  echo "swing_drift: swing not measured"
else
  echo "swing_vppd = $&swing"
end
if swing_early < 0
  echo "swing_drift: early swing not measured"
else
  echo "swing_early_vppd = $&swing_early"
end
let f_ghz = -1
if first_rise > 0 and last_rise > first_rise
  let f_ghz = 20 / (last_rise - first_rise) / 1e9
  echo "f_ghz = $&f_ghz"
else
  echo "swing_drift: frequency not measured"
end
echo "drift band=$&bit1$&bit0 vtune=$&tune_level code=16 swing_vppd=$&swing swing_early_vppd=$&swing_early f_ghz=$&f_ghz"

* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc
.end
