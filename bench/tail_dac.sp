tail_dac: tail current at each of the 32 codes, emitters at 0.4 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../design/tail_dac.sp
.param vdd=1.5 vdd_logic=1.2
.csparam logic_high = {vdd_logic}

* stimulus
* supplies
vcc vcc 0 {vdd}
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1

* 20 uA into a mirror master as in bias; the tail draws no gate current, so its
* filter is left out
iref vcc vbn 20u
xmaster vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* code and enable from logic through 1 kOhm
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
venable enable_source 0 {vdd_logic}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
renable enable_source enable 1k
* band 00, band leg on
vband band_source 0 0
rband0 band_source band0 1k
rband1 band_source band1 1k

* emitters held at the lowest level they reach, slow and cold
vemp emp 0 0.4
vemn emn 0 0.4

* device under test
xdut vdd 0 emp emn vbn code0 code1 code2 code3 code4 enable band0 band1 tail_dac

* probes: each code at its operating point, which is safe here because the DAC holds
* no latch
.control
let current = vector(32)
let plus = vector(32)
let minus = vector(32)
let code = 0
while code < 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  let level0 = bit0 * logic_high
  let level1 = bit1 * logic_high
  let level2 = bit2 * logic_high
  let level3 = bit3 * logic_high
  let level4 = bit4 * logic_high
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let plus[code] = -i(vemp)
  let minus[code] = -i(vemn)
  let current[code] = plus[code] + minus[code]
  destroy all
  let code = code + 1
end

* figures
let steps = current[1,31] - current[0,30]
let lsb = (current[31] - current[0]) / 31
let min_step_lsb = vecmin(steps) / lsb
let step_error_lsb = vecmax(abs(steps / lsb - 1))
let imbalance = abs(plus - minus) / current
let imbalance_pct = vecmax(imbalance) * 100
let base_ma = current[0] * 1e3
let full_scale_ma = current[31] * 1e3
let lsb_ua = lsb * 1e6
echo "base_ma = $&base_ma"
echo "full_scale_ma = $&full_scale_ma"
echo "lsb_ua = $&lsb_ua"
echo "min_step_lsb = $&min_step_lsb"
echo "step_error_lsb = $&step_error_lsb"
echo "imbalance_pct = $&imbalance_pct"
let code = 0
while code < 32
  let milliamps = current[code] * 1e3
  if code < 10
    echo "current_ma_0$&code = $&milliamps"
  else
    echo "current_ma_$&code = $&milliamps"
  end
  let code = code + 1
end
quit
.endc
.end
