* forgeclapp tune: four bands at vtune 0.1 and 1.1 V, whole circuit, code 10000 from the pins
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
* Trapezoidal at 4 ps: the same figures as gear at 2 ps in half the CPU (design notes).
.option method=trap

* supplies
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1

* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

* vtune through the loop filter
vtune vtune_source 0 0.1
rtune vtune_source vtune 1k
ctune vtune 0 20p

* logic inputs through 1 kOhm, 100 ps edges
ven en_source 0 pulse(0 {vdd_logic} 1n 100p 100p 1 2)
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vlow low 0 0
vhigh high 0 {vdd_logic}
* each band pin hangs between low and high, and the loop sets which resistor is 1 kOhm
rband0_low low band0 1k
rband0_high high band0 1e9
rband1_low low band1 1k
rband1_high high band1 1e9
rcal_en low cal_en 1k
rcode0 low code_in0 1k
rcode1 low code_in1 1k
rcode2 low code_in2 1k
rcode3 low code_in3 1k
* code_in4 rises in every run, so that the co-simulated logic sends its code again after
* the previous run left it unchanged.
vcode4 code4_source 0 pulse(0 {vdd_logic} 0.5n 100p 100p 1 2)
rcode4 code4_source code_in4 1k

xdut vcc vdd 0 en band0 band1 vtune iref clk cal_en code_in0 code_in1 code_in2 code_in3 code_in4
+ lo_p lo_n cal_done code_out0 code_out1 code_out2 code_out3 code_out4 forgeclapp
xwells xdut.xcore.xp xdut.xcore.xn xdut.xcore.db0_p xdut.xcore.db0_n xdut.xcore.db1_p xdut.xcore.db1_n 0 varactor_wells

* kick at enable, 1 ns of 200 uA into one tank node: a fast start, since only frequency is read here
ikick 0 xdut.bp pulse(0 200u 1n 100p 100p 1n 1)

* LO load: mixer port
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
cdone cal_done 0 20f

.control
save v(xdut.bp) v(xdut.bn)
let f_list = vector(8)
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
    foreach tune 0.1 1.1
      alter vtune dc = $tune
      tran 4p 30n 0 4p
      let base = v(xdut.bp) - v(xdut.bn)
      meas tran first_edge when base=0 rise=1 from=24n
      meas tran last_edge when base=0 rise=21 from=24n
      let f_point = 20 / (last_edge - first_edge) / 1e9
      let f_list[point] = f_point
      echo "band $bit1$bit0 vtune $tune: f_ghz = $&f_point"
      let point = point + 1
    end
  end
end

* band 00 is the highest, so band k+1 must reach above the bottom of band k
let f_min_ghz = vecmin(f_list)
let f_max_ghz = vecmax(f_list)
let overlap_min_mhz = 1e6
let band = 0
while band < 3
  let top_next = f_list[2 * band + 2]
  if f_list[2 * band + 3] > top_next
    let top_next = f_list[2 * band + 3]
  end
  let bottom = f_list[2 * band]
  if f_list[2 * band + 1] < bottom
    let bottom = f_list[2 * band + 1]
  end
  let overlap = (top_next - bottom) * 1e3
  if overlap < overlap_min_mhz
    let overlap_min_mhz = overlap
  end
  let band = band + 1
end
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "overlap_min_mhz = $&overlap_min_mhz"
quit
.endc
.end
