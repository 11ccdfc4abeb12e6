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
.option method=gear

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
save v(xcore.db0_p) v(xcore.db0_n) v(xcore.db1_p) v(xcore.db1_n)
let swing_worst = 10
let junction_worst = -10
let oxide_worst = 0
let guess = vector(4)
* first codes: 1.0 Vppd needs more current in band 00 and at the low vtune end
let guess[0] = 28
let guess[1] = 20
let guess[2] = 24
let guess[3] = 12
let condition = 0
foreach band 0 3
  foreach tune 0.1 1.1
    if $band = 3
      alter rband0_low = 1e9
      alter rband0_high = 1k
      alter rband1_low = 1e9
      alter rband1_high = 1k
    end
    alter vtune dc = $tune
    let code = guess[condition]
    let swing = 0
    let tries = 0
    while tries < 3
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

      tran 2p 35n 0 2p
      let base = v(bp) - v(bn)
      let swing = 0
      meas tran swing pp base from=30n to=35n
      if swing >= 1.0 or code >= 31
        break
      end
      * tail current grows about linearly with the swing here: 2.0 mA plus 0.13 mA a step
      let wanted = (2.0 + 0.13 * code) * 1.05 / swing
      let step = ceil((wanted - 2.0) / 0.13) - code
      if step < 2
        let step = 2
      end
      let code = code + step
      if code > 31
        let code = 31
      end
      destroy
      let tries = tries + 1
    end

    * junctions to the substrate on tank nodes: n-wells (coil ends) and n+ (switches)
    let junction = -10
    foreach node cp cn xcore.xp xcore.xn xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n
      let lowest = 10
      meas tran lowest min v($node) from=30n to=35n
      if -lowest > junction
        let junction = -lowest
      end
    end
    * p+ drains of the pull-ups in their n-well at vdd
    foreach node xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n
      let over = v($node) - v(vdd)
      let highest = -10
      meas tran highest max over from=30n to=35n
      if highest > junction
        let junction = highest
      end
    end

    * thin oxides and junctions: varactor gate to body, switch gate, drain and source,
    * pull-up gate and drain against vdd
    let oxide = 0
    let across = vector(12)
    let pair_0 = abs(v(xcore.xp) - v(cp))
    let pair_1 = abs(v(xcore.xn) - v(cn))
    let pair_2 = abs(v(band0) - v(xcore.db0_p))
    let pair_3 = abs(v(band0) - v(xcore.xp))
    let pair_4 = abs(v(xcore.db0_p) - v(xcore.xp))
    let pair_5 = abs(v(band1) - v(xcore.db1_p))
    let pair_6 = abs(v(band1) - v(xcore.xp))
    let pair_7 = abs(v(xcore.db1_p) - v(xcore.xp))
    let pair_8 = abs(v(vdd) - v(xcore.db0_p))
    let pair_9 = abs(v(vdd) - v(xcore.db1_p))
    let pair_10 = abs(v(xcore.db0_p))
    let pair_11 = abs(v(xcore.db1_p))
    foreach pair pair_0 pair_1 pair_2 pair_3 pair_4 pair_5 pair_6 pair_7 pair_8 pair_9 pair_10 pair_11
      let highest = 0
      meas tran highest max $pair from=30n to=35n
      if highest > oxide
        let oxide = highest
      end
    end

    echo "band $band vtune $tune code $&code: swing_vppd = $&swing"
    echo "band $band vtune $tune: junction_v = $&junction"
    echo "band $band vtune $tune: oxide_v = $&oxide"
    if swing < swing_worst
      let swing_worst = swing
    end
    if junction > junction_worst
      let junction_worst = junction
    end
    if oxide > oxide_worst
      let oxide_worst = oxide
    end
    destroy
    let condition = condition + 1
  end
end
echo "swing_vppd = $&swing_worst"
echo "junction_forward_v = $&junction_worst"
echo "oxide_v = $&oxide_worst"
quit
.endc
.end
