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
.include ../design/cal_logic.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
* Trapezoidal at 4 ps: the same figures as gear at 2 ps in half the CPU (design notes).
.option method=trap

* stimulus and device under test: code 10000 from the pins, enable at 1 ns
* Each band pin hangs between low and the band source, high from the start, and the loop
* picks the 1 kOhm side, so that each transient's operating point has its band set: a bit
* that rises after the operating point leaves the band nodes' rest network settling for
* hundreds of ns (0.45% in frequency at fast_hot).
.param vtune_level=0.1 vtune_end=0.1 move_from=1 move_to=2 enable_time=1n
.param tune_resistance=1k tune_capacitance=20p en_initial_bit=0 code_time=0.5n band_initial_bit=1
.param band0_bit=0 band1_bit=0 band_time=0.5n cal_en_bit=0 code_level=16 kick_current=200u
.include fixture.sp
* reference, 20 uA with 1 MOhm of source resistance
iref vcc iref 20u
rref vcc iref 1meg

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
