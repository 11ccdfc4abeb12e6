* peak_detector testbench
.include ../design/peak_detector.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
.option method=gear reltol=1e-4

* supply, detector current through vmeter
vsupply vcc 0 {vdd}
vmeter vcc vcc_detector 0

* Envelope in Vpp differential: 0.80 to 30 ns, then 0.68, 0.72, 0.76, 0.80, 0.84, 0.88 and
* 0.90 for 20 ns each, 0.70 from 170 ns and 0.90 again from 210 ns.
venvelope envelope 0 pwl(0 0.80 30n 0.80 30.2n 0.68 50n 0.68 50.2n 0.72 70n 0.72 70.2n 0.76
+ 90n 0.76 90.2n 0.80 110n 0.80 110.2n 0.84 130n 0.84 130.2n 0.88 150n 0.88 150.2n 0.90
+ 170n 0.90 170.2n 0.70 210n 0.70 210.2n 0.90)

* tank nodes, 5 GHz, 25 Ohm each
btank_p source_p 0 v = {vdd-0.05} + 0.25*v(envelope)*sin(2*pi*5e9*time)
btank_n source_n 0 v = {vdd-0.05} - 0.25*v(envelope)*sin(2*pi*5e9*time)
rsource_p source_p bp 25
rsource_n source_n bn 25

* 20 uA mirror master and vbn filter
iref vcc master 20u
rref vcc master 1meg
xmaster master master 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rvbn master vbn 10k
cvbn vbn 0 5p

xdetector vcc_detector 0 bp bn vbn det rep_upper rep_lower peak_detector

* comparator inputs, two comparators on det
cinput_det det 0 20f
cinput_rep_upper rep_upper 0 10f
cinput_rep_lower rep_lower 0 10f

.save v(det) v(rep_upper) v(rep_lower) v(bp) v(bn) i(vmeter)

.control
* Windows are sample ranges of the 2 ps grid: sample = time / 2 ps.
tran 2p 250n 0 2p
linearize
let swing = v(bp) - v(bn)
let difference_upper = v(det) - v(rep_upper)
let difference_lower = v(det) - v(rep_lower)
let supply = i(vmeter)
let detector = v(det)

* nominal swing, 25 to 30 ns
let det_v = mean(detector[12500,15000])
let rep_upper_v = mean(v(rep_upper)[12500,15000])
let lower_drop_mv = mean(v(rep_upper)[12500,15000] - v(rep_lower)[12500,15000]) * 1e3
let supply_ma = mean(supply[12500,15000]) * 1e3

* det - rep against the swing, last 3 ns of each 20 ns level, in rising order
let level_end = vector(7)
let level_end[0] = 25000
let level_end[1] = 35000
let level_end[2] = 45000
let level_end[3] = 55000
let level_end[4] = 65000
let level_end[5] = 75000
let level_end[6] = 85000
let swing_vppd = vector(7)
let offset_upper = vector(7)
let offset_lower = vector(7)
let k = 0
while k < 7
  let last = level_end[k]
  let first = last - 1500
  let piece = swing[first,last]
  let swing_vppd[k] = vecmax(piece) - vecmin(piece)
  let offset_upper[k] = mean(difference_upper[first,last])
  let offset_lower[k] = mean(difference_lower[first,last])
  let level_swing = swing_vppd[k]
  let level_upper = offset_upper[k]
  let level_lower = offset_lower[k]
  echo "level at $&level_swing Vppd: det - rep_upper is $&level_upper V, det - rep_lower is $&level_lower V"
  let k = k + 1
end

* each threshold: first crossing of det - rep through zero
let found_upper = 0
let found_lower = 0
let k = 0
while k < 6
  if found_upper = 0
    if offset_upper[k] < 0
      if offset_upper[k+1] >= 0
        let threshold_upper_vppd = swing_vppd[k] - offset_upper[k] * (swing_vppd[k+1] - swing_vppd[k]) / (offset_upper[k+1] - offset_upper[k])
        let found_upper = 1
      end
    end
  end
  if found_lower = 0
    if offset_lower[k] < 0
      if offset_lower[k+1] >= 0
        let threshold_lower_vppd = swing_vppd[k] - offset_lower[k] * (swing_vppd[k+1] - swing_vppd[k]) / (offset_lower[k+1] - offset_lower[k])
        let found_lower = 1
      end
    end
  end
  let k = k + 1
end
if found_upper = 1
  echo "threshold_upper_vppd = $&threshold_upper_vppd"
else
  echo "error: det - rep_upper does not cross zero between 0.68 and 0.90 Vppd"
end
if found_lower = 1
  echo "threshold_lower_vppd = $&threshold_lower_vppd"
else
  echo "error: det - rep_lower does not cross zero between 0.68 and 0.90 Vppd"
end
if found_upper = 1 and found_lower = 1
  let dead_band_vppd = threshold_upper_vppd - threshold_lower_vppd
  echo "dead_band_vppd = $&dead_band_vppd"
end
echo "det_v = $&det_v"
echo "rep_upper_v = $&rep_upper_v"
echo "lower_drop_mv = $&lower_drop_mv"
echo "supply_ma = $&supply_ma"

* Settling is the time after the step until det stays within 2 mV of its final value,
* the mean of the last 5 ns of the level. A run that settles later than 35 ns prints no figure.
let sample = vector(20000)
let final_low = mean(detector[102500,105000])
let after_fall = detector[85000,104999]
let outside = abs(after_fall - final_low) gt 0.002
let last_outside = vecmax(outside * sample)
if last_outside < 17500
  let settle_ns = (last_outside + 1) * 0.002
  echo "settle_ns = $&settle_ns"
else
  echo "error: det has not settled 35 ns after the falling step"
end
let final_high = mean(detector[122500,125000])
let after_rise = detector[105000,124999]
let outside = abs(after_rise - final_high) gt 0.002
let last_outside = vecmax(outside * sample)
if last_outside < 17500
  let settle_rise_ns = (last_outside + 1) * 0.002
  echo "settle_rise_ns = $&settle_rise_ns"
else
  echo "error: det has not settled 35 ns after the rising step"
end
.endc

.end
