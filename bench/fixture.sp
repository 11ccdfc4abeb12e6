* forgeclapp whole-circuit benches: supplies, loop filter, clock and logic inputs, the circuit and its loads
* The deck sets vtune_level (and vtune_end, move_from, move_to for a ramp or a step),
* tune_resistance, tune_capacitance, en_initial_bit, enable_time, band0_bit, band1_bit,
* band_initial_bit, band_time, cal_en_bit, code_level (code_in, 0 to 31), code_time and
* kick_current, and gives iref.
.include wells.sp

* supplies
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1

* vtune through the loop filter, whose capacitor grounds the pin at RF
* vtune holds the level, which a deck may alter; vmove ramps it to vtune_end
vtune vtune_level_node 0 {vtune_level}
vmove vtune_source vtune_level_node pwl(0 0 {move_from} 0 {move_to} {vtune_end - vtune_level})
rtune vtune_source vtune {tune_resistance}
ctune vtune 0 {tune_capacitance}

* clock and enable through 50 Ohm and 1 kOhm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
ven en_source 0 pulse({en_initial_bit * vdd_logic} {vdd_logic} {enable_time} 100p 100p 1 2)
ren en_source en 1k

* band pins
* Each bit, when set, rises at band_time (or is high from the start with band_initial_bit)
* through 1 kOhm, and otherwise stays on low through 1 kOhm; a deck may swap the two
* resistors with alter.
vlow low 0 0
vband band_source 0 pulse({band_initial_bit * vdd_logic} {vdd_logic} {band_time} 100p 100p 1 2)
rband0_high band_source band0 {1e3 + (1 - band0_bit) * 1e9}
rband0_low low band0 {1e3 + band0_bit * 1e9}
rband1_high band_source band1 {1e3 + (1 - band1_bit) * 1e9}
rband1_low low band1 {1e3 + band1_bit * 1e9}

* cal_en and code_in through 1 kOhm
* The code bits rise at code_time, so that the co-simulated logic sends its code again in a
* second transient of the same run.
vcal_en cal_en_source 0 {cal_en_bit * vdd_logic}
rcal_en cal_en_source cal_en 1k
.param code_bit4={floor(code_level / 16)}
.param code_bit3={floor(code_level / 8) - 2 * floor(code_level / 16)}
.param code_bit2={floor(code_level / 4) - 2 * floor(code_level / 8)}
.param code_bit1={floor(code_level / 2) - 2 * floor(code_level / 4)}
.param code_bit0={code_level - 2 * floor(code_level / 2)}
vcode0 code0_source 0 pulse(0 {code_bit0 * vdd_logic} {code_time} 100p 100p 1 2)
vcode1 code1_source 0 pulse(0 {code_bit1 * vdd_logic} {code_time} 100p 100p 1 2)
vcode2 code2_source 0 pulse(0 {code_bit2 * vdd_logic} {code_time} 100p 100p 1 2)
vcode3 code3_source 0 pulse(0 {code_bit3 * vdd_logic} {code_time} 100p 100p 1 2)
vcode4 code4_source 0 pulse(0 {code_bit4 * vdd_logic} {code_time} 100p 100p 1 2)
rcode0 code0_source code_in0 1k
rcode1 code1_source code_in1 1k
rcode2 code2_source code_in2 1k
rcode3 code3_source code_in3 1k
rcode4 code4_source code_in4 1k

* device under test
xdut vcc vdd 0 en band0 band1 vtune iref clk cal_en code_in0 code_in1 code_in2 code_in3 code_in4
+ lo_p lo_n cal_done code_out0 code_out1 code_out2 code_out3 code_out4 forgeclapp
xwells xdut.xcore.xp xdut.xcore.xn xdut.xcore.db0_p xdut.xcore.db0_n xdut.xcore.db1_p xdut.xcore.db1_n 0 varactor_wells

* kick at enable, 1 ns into one tank node
ikick 0 xdut.bp pulse(0 {kick_current} {enable_time} 100p 100p 1n 1)

* LO load: mixer port
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
* logic output loads
cdone cal_done 0 20f
ccode0 code_out0 0 20f
ccode1 code_out1 0 20f
ccode2 code_out2 0 20f
ccode3 code_out3 0 20f
ccode4 code_out4 0 20f
