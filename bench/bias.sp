* bias: bias-good margin, bias_ok with and without the reference, reference 100 ns after en
.include ../design/bias.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
.csparam half = {vdd_logic/2}
.option method=gear reltol=1e-4

* Stimulus
* supplies; each instance's logic supply through its own meter
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1
vmeter vdd vdd_dut 0
vmeter_none vdd vdd_none 0

* en through 1 kOhm, rising at 5 ns
ven en_source 0 pulse(0 {vdd_logic} 5n 100p 100p 1 2)
ren en_source en 1k

* late reference: 0 until 105 ns, then 20 uA within 1 ns, 1 MOhm of source resistance
iref vcc iref pwl(0 0 105n 0 106n 20u)
rref vcc iref 1meg
* no reference: the source's 1 MOhm alone, about 1 uA
rref_none vcc iref_none 1meg

* Margin probe. Once vbn has settled (6 us), current is pushed into the comparison node,
* from -2 uA at 6.01 us up to +3 uA at 11 us (1 uA/us). bias_ok falls where the pushed
* current equals the sink's excess over the source, at the inverter's own threshold.
* The ramp reads about 0.015 uA high: at 0.5 uA/us the margin was 3% lower than at 2 uA/us.
iprobe 0 xdut.compare pwl(0 0 6u 0 6.01u -2u 11u 3u)

* Device under test
xdut vcc vdd_dut 0 iref en enable vbn vbias vvar bias_ok bias
xnone vcc vdd_none 0 iref_none en enable_none vbn_none vbias_none vvar_none ok_none bias

* loads
* 2.2 pF on vbn: gates of the tail DAC and the buffer tail, about 235 um2
xload_vbn vbn 0 cap_cmim w=38u l=38u
xload_vbn_none vbn_none 0 cap_cmim w=38u l=38u
* 0.4 pF of switch gates on enable
xload_enable enable 0 cap_cmim w=16u l=16u
xload_enable_none enable_none 0 cap_cmim w=16u l=16u
* synchroniser input on bias_ok
cload_ok bias_ok 0 10f
cload_ok_none ok_none 0 10f

* Probes
.save v(bias_ok) v(ok_none) v(vbn) v(xdut.present) v(xnone.present) i(vmeter)

.control
tran 2n 11u 0 2n
let failed = 0

* levels: before the reference, settled with it, and never without it
let ok_before = -1
meas tran ok_before find v(bias_ok) at=100n
let ok_settled = -1
meas tran ok_settled find v(bias_ok) at=5.99u
let ok_none_max = -1
meas tran ok_none_max max v(ok_none) from=10n to=11u
let vbn_final = -1
meas tran vbn_final find v(vbn) at=5.99u
let present = -1
meas tran present find v(xdut.present) at=5.99u
let present_none = -1
meas tran present_none find v(xnone.present) at=5.99u
let detector = -1
meas tran detector avg i(vmeter) from=5.5u to=5.99u
if ok_before < 0 or ok_settled < 0 or ok_none_max < 0 or vbn_final < 0 or present < 0 or present_none < 0 or detector < 0
  echo "bias: a settled level was not measured"
  let failed = 1
end

* late reference: vbn where bias_ok rises, against its settled value
let rise_t = -1
meas tran rise_t when v(bias_ok)=$&half rise=1 from=106n to=5.99u
if rise_t < 0
  echo "bias: bias_ok never rose with the reference"
  let failed = 1
else
  let vbn_rise = -1
  meas tran vbn_rise find v(vbn) at=$&rise_t
  let rise_ns = (rise_t - 105n) * 1e9
  let vbn_low_pct = (1 - vbn_rise / vbn_final) * 100
  echo "rise_ns = $&rise_ns"
  echo "vbn_low_pct = $&vbn_low_pct"
end

* margin: the pushed current where bias_ok falls
let fall_t = -1
meas tran fall_t when v(bias_ok)=$&half fall=1 from=6.02u to=11u
if fall_t < 0
  echo "bias: bias_ok did not fall within the probe's range"
  let failed = 1
else
  let margin_ua = -2 + (fall_t - 6.01u) * 1e6
  echo "margin_ua = $&margin_ua"
end

let vbn_mv = vbn_final * 1e3
let detector_ua = detector * 1e6
echo "vbn_mv = $&vbn_mv"
echo "detector_ua = $&detector_ua"
echo "ok_before_reference_v = $&ok_before"
echo "ok_reference_v = $&ok_settled"
echo "ok_no_reference_max_v = $&ok_none_max"
echo "present_reference_v = $&present"
echo "present_no_reference_v = $&present_none"
if failed > 0
  echo "bias: failed"
end

* Quit here, because batch mode otherwise runs the transient a second time.
quit
.endc

.end
