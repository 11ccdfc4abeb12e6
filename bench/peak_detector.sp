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

* Envelope in Vpp differential: 0.80 to 30 ns, then 0.72, 0.76, 0.84, 0.88 and 0.90
* for 20 ns each, 0.70 from 130 ns and 0.90 again from 170 ns.
venvelope envelope 0 pwl(0 0.80 30n 0.80 30.2n 0.72 50n 0.72 50.2n 0.76 70n 0.76 70.2n 0.84
+ 90n 0.84 90.2n 0.88 110n 0.88 110.2n 0.90 130n 0.90 130.2n 0.70 170n 0.70 170.2n 0.90)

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

xdetector vcc_detector 0 bp bn vbn det rep peak_detector

* comparator inputs
cinput_det det 0 10f
cinput_rep rep 0 10f

.save v(det) v(rep) v(bp) v(bn) i(vmeter)

.control
* Windows are sample ranges of the 2 ps grid: sample = time / 2 ps.
tran 2p 210n 0 2p
linearize
let swing = v(bp) - v(bn)
let difference = v(det) - v(rep)
let supply = i(vmeter)
let detector = v(det)

* nominal swing, 25 to 30 ns
let det_v = mean(detector[12500,15000])
let rep_v = mean(v(rep)[12500,15000])
let supply_ma = mean(supply[12500,15000]) * 1e3

* det - rep against the swing, last 3 ns of each level, in rising order
let level_end = vector(6)
let level_end[0] = 25000
let level_end[1] = 35000
let level_end[2] = 15000
let level_end[3] = 45000
let level_end[4] = 55000
let level_end[5] = 65000
let swing_vppd = vector(6)
let offset = vector(6)
let k = 0
while k < 6
  let last = level_end[k]
  let first = last - 1500
  let piece = swing[first,last]
  let swing_vppd[k] = vecmax(piece) - vecmin(piece)
  let offset[k] = mean(difference[first,last])
  let level_swing = swing_vppd[k]
  let level_offset = offset[k]
  echo "level at $&level_swing Vppd: det - rep is $&level_offset V"
  let k = k + 1
end

* threshold: first crossing of det - rep through zero
let found = 0
let k = 0
while k < 5
  if found = 0
    if offset[k] < 0
      if offset[k+1] >= 0
        let threshold_vppd = swing_vppd[k] - offset[k] * (swing_vppd[k+1] - swing_vppd[k]) / (offset[k+1] - offset[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo "threshold_vppd = $&threshold_vppd"
else
  echo "error: det - rep does not cross zero between 0.72 and 0.90 Vppd"
end
echo "det_v = $&det_v"
echo "rep_v = $&rep_v"
echo "supply_ma = $&supply_ma"

* Settling is the time after the step until det stays within 2 mV of its final value,
* the mean of the last 5 ns of the level. A run that settles later than 35 ns prints no figure.
let sample = vector(20000)
let final_low = mean(detector[82500,85000])
let after_fall = detector[65000,84999]
let outside = abs(after_fall - final_low) gt 0.002
let last_outside = vecmax(outside * sample)
if last_outside < 17500
  let settle_ns = (last_outside + 1) * 0.002
  echo "settle_ns = $&settle_ns"
else
  echo "error: det has not settled 35 ns after the falling step"
end
let final_high = mean(detector[102500,105000])
let after_rise = detector[85000,104999]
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
