* forgeclapp tuning_noise: steepest large-signal tuning slope times the IP's own noise across the varactors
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
.param vdd=1.5 vdd_logic=1.2
* Trapezoidal at 4 ps: the same figures as gear at 2 ps in half the CPU (design notes).
.option method=trap

* Stimulus
* The analog blocks of forgeclapp.sp without the logic, code 10000 held at the DAC pins.
* vtune comes from a noiseless source: the loop filter's noise belongs to the PLL.
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1
iref vcc iref 20u
rref vcc iref 1meg
vtune vtune 0 dc 0.1 ac 1
* en low for .ac and .noise, high from 1 ns in each transient
ven en_source 0 pulse(0 {vdd_logic} 1n 100p 100p 1 2)
ren en_source en 1k
vlow low 0 0
vhigh high 0 {vdd_logic}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
* each band pin hangs between low and high, and the loop sets which resistor is 1 kOhm
rband0_low low band0 1k
rband0_high high band0 1e9
rband1_low low band1 1k
rband1_high high band1 1e9
* kick at enable, 200 uA for 1 ns: a fast start, since only frequency is read
ikick 0 bp pulse(0 200u 1n 100p 100p 1n 1)
* base impedance probe for the small-signal scan
iprobe bn bp dc 0 ac 0

* Device under test
.include analog_top.sp

* Probes
* common-mode voltage across the two varactors, gate (x) to body (coil end)
bcommon common 0 v = (v(xcore.xp) - v(cp) + v(xcore.xn) - v(cn)) / 2
* the same across the band varactors, band node to coil end; an open band's varactors tune
* too, and their band nodes carry the rest path's noise
bband0 band0_common 0 v = (v(xcore.db0_p) - v(cp) + v(xcore.db0_n) - v(cn)) / 2
bband1 band1_common 0 v = (v(xcore.db1_p) - v(cp) + v(xcore.db1_n) - v(cn)) / 2
* current into the band nodes, which moves an open band node by a few 100 mV, for the
* frequency's sensitivity to it
iinject0_p 0 xcore.db0_p dc 0
iinject0_n 0 xcore.db0_n dc 0
iinject1_p 0 xcore.db1_p dc 0
iinject1_n 0 xcore.db1_n dc 0

.control
let vtune_list = vector(11) * 0.1 + 0.1

* small-signal scan: parallel resonance at the bases with the tail off, every band and vtune
alter iprobe ac = 1
let f_small = vector(44)
let point = 0
foreach bit1 0 1
  foreach bit0 0 1
    if $bit0 = 1
      alter rband0_low = 1e9
      alter rband0_high = 1k
    else
      alter rband0_low = 1k
      alter rband0_high = 1e9
    end
    if $bit1 = 1
      alter rband1_low = 1e9
      alter rband1_high = 1k
    else
      alter rband1_low = 1k
      alter rband1_high = 1e9
    end
    let k = 0
    while k < 11
      let tune = vtune_list[k]
      alter vtune dc = $&tune
      ac lin 241 3.8e9 6.2e9
      let phase = cph(v(bp) - v(bn))
      let f_zero = -1
      meas ac f_zero when phase=0 fall=1
      let f_small[point] = f_zero
      if f_zero < 0
        echo "tuning_noise: no resonance in band $bit1$bit0 at vtune $&tune"
      end
      destroy
      let point = point + 1
      let k = k + 1
    end
  end
end
alter iprobe ac = 0

* steepest small-signal step of 0.1 V
let best_slope = 0
let best_band = 0
let best_step = 0
let band = 0
while band < 4
  let k = 0
  while k < 10
    let step_slope = abs(f_small[11 * band + k + 1] - f_small[11 * band + k]) / 0.1
    if step_slope > best_slope
      let best_slope = step_slope
      let best_band = band
      let best_step = k
    end
    let k = k + 1
  end
  let band = band + 1
end
let small_slope_ghz_per_v = best_slope / 1e9
echo "small_slope_ghz_per_v = $&small_slope_ghz_per_v"
let steep_band = best_band
echo "steep_band = $&steep_band"

* band pins for the steepest band
if best_band = 1 or best_band = 3
  alter rband0_low = 1e9
  alter rband0_high = 1k
else
  alter rband0_low = 1k
  alter rband0_high = 1e9
end
if best_band > 1
  alter rband1_low = 1e9
  alter rband1_high = 1k
else
  alter rband1_low = 1k
  alter rband1_high = 1e9
end

* Large-signal frequency at four vtune points around that step, so that the three 0.1 V
* steps between them bracket the large-signal peak.
let first = best_step - 1
if first < 0
  let first = 0
end
if first > 7
  let first = 7
end
* IP's own noise across the varactors at 1 MHz, tail off, in the middle of each of the three
* steps. It runs before the transients, whose last state stops the .noise operating point.
let vn_step = vector(3) * 0
let vn_band0_step = vector(3) * 0
let vn_band1_step = vector(3) * 0
let j = 0
while j < 3
  let tune = vtune_list[first + j] + 0.05
  alter vtune dc = $&tune
  noise v(common) vtune lin 1 1e6 1e6
  let vn_step[j] = noise1.onoise_spectrum
  destroy all
  noise v(band0_common) vtune lin 1 1e6 1e6
  let vn_band0_step[j] = noise1.onoise_spectrum
  destroy all
  noise v(band1_common) vtune lin 1 1e6 1e6
  let vn_band1_step[j] = noise1.onoise_spectrum
  destroy all
  let j = j + 1
end

save v(bp) v(bn) v(band0_common) v(band1_common)
let f_large = vector(4)
let j = 0
while j < 4
  let tune = vtune_list[first + j]
  alter vtune dc = $&tune
  tran 4p 30n 0 4p
  let base = v(bp) - v(bn)
  let first_edge = -1
  let last_edge = -1
  meas tran first_edge when base=0 rise=1 from=24n
  meas tran last_edge when base=0 rise=21 from=24n
  if first_edge < 0 or last_edge < 0
    echo "tuning_noise: no oscillation at vtune $&tune"
    let f_large[j] = 0
  else
    let f_large[j] = 20 / (last_edge - first_edge)
  end
  let f_point = f_large[j] / 1e9
  echo "vtune $&tune: f_ghz = $&f_point"
  destroy
  let j = j + 1
end

* steepest large-signal step and the noise in its middle
let slope = 0
let step = 0
let j = 0
while j < 3
  let step_slope = abs(f_large[j + 1] - f_large[j]) / 0.1
  if step_slope > slope
    let slope = step_slope
    let step = j
  end
  let j = j + 1
end
let vn = vn_step[step]
let vn_band0 = vn_band0_step[step]
let vn_band1 = vn_band1_step[step]
let noise_tune = vtune_list[first + step] + 0.05
let slope_ghz_per_v = slope / 1e9
let vn_nv = vn * 1e9
let vn_band0_nv = vn_band0 * 1e9
let vn_band1_nv = vn_band1 * 1e9
echo "slope_ghz_per_v = $&slope_ghz_per_v"
echo "noise_vtune = $&noise_tune"
echo "vn_nv = $&vn_nv"
echo "vn_band0_nv = $&vn_band0_nv"
echo "vn_band1_nv = $&vn_band1_nv"

* Sensitivity to each open band's node, from three transients at the noise point: none,
* then 10 uA into one band's two nodes. A closed band's node sits on x, whose noise the
* main term already holds.
alter vtune dc = $&noise_tune
let open = vector(2) * 0
let open[0] = 1
let open[1] = 1
if best_band = 1 or best_band = 3
  let open[0] = 0
end
if best_band > 1
  let open[1] = 0
end
let k_band = vector(2) * 0
let f_inject = vector(3) * 0
let v_inject = vector(6) * 0
let run = 0
while run < 3
  if run = 1
    alter iinject0_p dc = 10u
    alter iinject0_n dc = 10u
  end
  if run = 2
    alter iinject0_p dc = 0
    alter iinject0_n dc = 0
    alter iinject1_p dc = 10u
    alter iinject1_n dc = 10u
  end
  let wanted = 1
  if run > 0
    let wanted = open[run - 1]
  end
  if wanted = 1
    tran 4p 30n 0 4p
    let base = v(bp) - v(bn)
    let first_edge = -1
    let last_edge = -1
    meas tran first_edge when base=0 rise=1 from=24n
    meas tran last_edge when base=0 rise=21 from=24n
    let level0 = 0
    let level1 = 0
    meas tran level0 avg v(band0_common) from=24n to=30n
    meas tran level1 avg v(band1_common) from=24n to=30n
    * stop with no figure, so that the row fails rather than read a sensitivity of 0
    if first_edge < 0 or last_edge < 0
      echo "tuning_noise: no oscillation at the noise point"
      quit
    end
    let f_inject[run] = 20 / (last_edge - first_edge)
    let v_inject[2 * run] = level0
    let v_inject[2 * run + 1] = level1
    destroy
  end
  let run = run + 1
end
alter iinject1_p dc = 0
alter iinject1_n dc = 0
if open[0] = 1
  let k_band[0] = abs(f_inject[1] - f_inject[0]) / abs(v_inject[2] - v_inject[0])
end
if open[1] = 1
  let k_band[1] = abs(f_inject[2] - f_inject[0]) / abs(v_inject[5] - v_inject[1])
end
let k_band0_mhz_per_v = k_band[0] / 1e6
let k_band1_mhz_per_v = k_band[1] / 1e6
echo "k_band0_mhz_per_v = $&k_band0_mhz_per_v"
echo "k_band1_mhz_per_v = $&k_band1_mhz_per_v"

* frequency noise (K v)^2 / (2 fm^2) at fm = 1 MHz; the two bands share the rest path, so
* their terms add in amplitude
let main_hz = slope * vn
let band_hz = k_band[0] * vn_band0 + k_band[1] * vn_band1
let pn_main_dbc = 10 * log10(main_hz ^ 2 / (2 * 1e12))
echo "pn_main_dbc = $&pn_main_dbc"
let pn_dbc = 10 * log10((main_hz ^ 2 + band_hz ^ 2) / (2 * 1e12))
echo "pn_dbc = $&pn_dbc"
quit
.endc
.end
