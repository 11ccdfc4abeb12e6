* forgeclapp stress: junction and oxide voltages of the tank at a base swing of at least 1.0 Vppd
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
* KLU: the same figures for about 10% less CPU (first code, ff, 85 C, 1.43 V). The whole run is
* 7 to 13 transients of 45 ns and must end within signoff's 30 minutes on a loaded machine.
.option klu

* Stimulus
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1
iref vcc iref 20u
rref vcc iref 1meg
vtune vtune_source 0 0.1
rtune vtune_source vtune 1k
ctune vtune 0 20p
ven en_source 0 pulse(0 {vdd_logic} 1n 100p 100p 1 2)
ren en_source en 1k
vlow low 0 0
vhigh high 0 {vdd_logic}
* every logic pin hangs between low and high, and the loop sets which resistor is 1 kOhm
rcode0_low low code0 1k
rcode0_high high code0 1e9
rcode1_low low code1 1k
rcode1_high high code1 1e9
rcode2_low low code2 1k
rcode2_high high code2 1e9
rcode3_low low code3 1k
rcode3_high high code3 1e9
rcode4_low low code4 1k
rcode4_high high code4 1e9
rband0_low low band0 1k
rband0_high high band0 1e9
rband1_low low band1 1k
rband1_high high band1 1e9
* kick at enable, 200 uA for 1 ns
ikick 0 bp pulse(0 200u 1n 100p 100p 1n 1)

* Device under test
.include analog_top.sp

.control
save v(bp) v(bn) v(cp) v(cn) v(vdd) v(band0) v(band1) v(xcore.xp) v(xcore.xn)
save v(xcore.db0_p) v(xcore.db0_n) v(xcore.db1_p) v(xcore.db1_n) v(xcore.rest0) v(xcore.rest1)
let swing_worst = 10
let junction_worst = -10
let oxide_worst = 0
* conditions: band 00 and 11 at both vtune ends, code raised to 1.0 Vppd, then the first
* code (10000) at band 00, vtune 1.1 V, which the search holds for its first trial
let bands = vector(5) * 0
let bands[2] = 3
let bands[3] = 3
let tunes = vector(5) * 0
let tunes[0] = 0.1
let tunes[1] = 1.1
let tunes[2] = 0.1
let tunes[3] = 1.1
let tunes[4] = 1.1
* first tries, a little below 1.0 Vppd
let guess = vector(5) * 0
let guess[0] = 26
let guess[1] = 5
let guess[2] = 20
let guess[3] = 12
let guess[4] = 16
* tail current: 2.2 mA plus 0.129 mA a step, and the band leg's 1.29 mA in band 00
let lsb_ma = 0.129
let condition = 0
while condition < 5
  let band = bands[condition]
  let tune = tunes[condition]
  if band = 3
    alter rband0_low = 1e9
    alter rband0_high = 1k
    alter rband1_low = 1e9
    alter rband1_high = 1k
  else
    alter rband0_low = 1k
    alter rband0_high = 1e9
    alter rband1_low = 1k
    alter rband1_high = 1e9
  end
  alter vtune dc = $&tune
  let floor_ma = 2.2
  if band = 0
    let floor_ma = 3.49
  end
  let code = guess[condition]
  let below = -1
  let tries = 0
  let swing = 0
  let last_try = 4
  if condition = 4
    let last_try = 1
  end
  while tries < last_try
    * code pins
    let rest = code
    if rest >= 16
      alter rcode4_low = 1e9
      alter rcode4_high = 1k
      let rest = rest - 16
    else
      alter rcode4_low = 1k
      alter rcode4_high = 1e9
    end
    if rest >= 8
      alter rcode3_low = 1e9
      alter rcode3_high = 1k
      let rest = rest - 8
    else
      alter rcode3_low = 1k
      alter rcode3_high = 1e9
    end
    if rest >= 4
      alter rcode2_low = 1e9
      alter rcode2_high = 1k
      let rest = rest - 4
    else
      alter rcode2_low = 1k
      alter rcode2_high = 1e9
    end
    if rest >= 2
      alter rcode1_low = 1e9
      alter rcode1_high = 1k
      let rest = rest - 2
    else
      alter rcode1_low = 1k
      alter rcode1_high = 1e9
    end
    if rest >= 1
      alter rcode0_low = 1e9
      alter rcode0_high = 1k
    else
      alter rcode0_low = 1k
      alter rcode0_high = 1e9
    end

    tran 4p 45n 0 4p
    let wave = v(bp) - v(bn)
    meas tran swing pp wave from=40n to=45n
    let tries = tries + 1
    * progress, so that a run cut off by the time-out shows where it was
    echo "band $&band vtune $&tune try $&tries code $&code: $&swing Vppd"
    if tries >= last_try
      break
    end
    * next code for 1.03 Vppd, with the swing taken as proportional to the tail current
    let wanted_ma = (floor_ma + lsb_ma * code) * 1.03 / swing
    let next = ceil((wanted_ma - floor_ma) / lsb_ma)
    if swing >= 1.0
      if next >= code or next <= below
        break
      end
      let code = next
    else
      if code >= 31
        break
      end
      let below = code
      if next <= code
        let next = code + 1
      end
      let code = next
      if code > 31
        let code = 31
      end
    end
    destroy
  end

  * junctions to the substrate on tank nodes: varactor n-wells and switch n+ on x and on
  * the band nodes
  let junction = -10
  foreach node xcore.xp xcore.xn xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n
    let lowest = 10
    meas tran lowest min v($node) from=40n to=45n
    if -lowest > junction
      let junction = -lowest
    end
  end
  * p+ drains of the rest switches in their n-well at vdd
  foreach node xcore.rest0 xcore.rest1
    let over = v($node) - v(vdd)
    let highest = -10
    meas tran highest max over from=40n to=45n
    if highest > junction
      let junction = highest
    end
  end

  * thin oxides and junctions: varactor gate to well, band switch gate to drain and source,
  * switch drain to source, diffusions to the substrate, rest switch gate and drain
  let oxide = 0
  let pair_0 = abs(v(cp) - v(xcore.xp))
  let pair_1 = abs(v(cn) - v(xcore.xn))
  let pair_2 = abs(v(cp) - v(xcore.db0_p))
  let pair_3 = abs(v(cn) - v(xcore.db0_n))
  let pair_4 = abs(v(cp) - v(xcore.db1_p))
  let pair_5 = abs(v(cn) - v(xcore.db1_n))
  let pair_6 = abs(v(band0) - v(xcore.db0_p))
  let pair_7 = abs(v(band0) - v(xcore.db0_n))
  let pair_8 = abs(v(band1) - v(xcore.db1_p))
  let pair_9 = abs(v(band1) - v(xcore.db1_n))
  let pair_10 = abs(v(band0) - v(xcore.xp))
  let pair_11 = abs(v(band0) - v(xcore.xn))
  let pair_12 = abs(v(band1) - v(xcore.xp))
  let pair_13 = abs(v(band1) - v(xcore.xn))
  let pair_14 = abs(v(xcore.db0_p) - v(xcore.xp))
  let pair_15 = abs(v(xcore.db0_n) - v(xcore.xn))
  let pair_16 = abs(v(xcore.db1_p) - v(xcore.xp))
  let pair_17 = abs(v(xcore.db1_n) - v(xcore.xn))
  let pair_18 = abs(v(xcore.db0_p))
  let pair_19 = abs(v(xcore.db0_n))
  let pair_20 = abs(v(xcore.db1_p))
  let pair_21 = abs(v(xcore.db1_n))
  let pair_22 = abs(v(xcore.xp))
  let pair_23 = abs(v(xcore.xn))
  let pair_24 = abs(v(band0) - v(xcore.rest0))
  let pair_25 = abs(v(band1) - v(xcore.rest1))
  let pair_26 = abs(v(vdd) - v(xcore.rest0))
  let pair_27 = abs(v(vdd) - v(xcore.rest1))
  foreach pair pair_0 pair_1 pair_2 pair_3 pair_4 pair_5 pair_6 pair_7 pair_8 pair_9 pair_10 pair_11 pair_12 pair_13 pair_14 pair_15 pair_16 pair_17 pair_18 pair_19 pair_20 pair_21 pair_22 pair_23 pair_24 pair_25 pair_26 pair_27
    let highest = 0
    meas tran highest max $pair from=40n to=45n
    if highest > oxide
      let oxide = highest
    end
  end

  if condition = 4
    echo "first code, band 0 vtune 1.1: first_code_vppd = $&swing"
  else
    echo "band $&band vtune $&tune code $&code: swing_vppd = $&swing"
    if swing < swing_worst
      let swing_worst = swing
    end
  end
  echo "band $&band vtune $&tune: junction_v = $&junction"
  echo "band $&band vtune $&tune: oxide_v = $&oxide"
  if junction > junction_worst
    let junction_worst = junction
  end
  if oxide > oxide_worst
    let oxide_worst = oxide
  end
  destroy
  let condition = condition + 1
end
echo "swing_vppd = $&swing_worst"
echo "junction_forward_v = $&junction_worst"
echo "oxide_v = $&oxide_worst"
quit
.endc
.end
