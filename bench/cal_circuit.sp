* forgeclapp cal benches: supplies, vtune, clock and logic inputs, the whole circuit and its loads
* The deck sets vtune_level and band_time (band goes from 00 to 11), vtune's move (vtune_end,
* move_from, move_to; the tracking bench), and gives iref.
.include wells.sp

* supplies
vcc vcc_source 0 {vdd}
rcc vcc_source vcc 0.1
vdd vdd_source 0 {vdd_logic}
rdd vdd_source vdd 0.1

* vtune through the loop filter, whose capacitor grounds the pin at RF; a straight ramp from
* vtune_level to vtune_end between move_from and move_to
vtune vtune_source 0 pwl(0 {vtune_level} {move_from} {vtune_level} {move_to} {vtune_end})
rtune vtune_source vtune 1k
ctune vtune 0 20p

* logic inputs through 1 kOhm, 100 ps edges
ven en_source 0 pulse(0 {vdd_logic} 5n 100p 100p 1 2)
ren en_source en 1k
vclk clk_source 0 pulse(0 {vdd_logic} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 50
vband band_source 0 pulse(0 {vdd_logic} {band_time} 100p 100p 1 2)
rband0 band_source band0 1k
rband1 band_source band1 1k
vlow low 0 0
vhigh high 0 {vdd_logic}
rcal_en high cal_en 1k
rcode0 low code_in0 1k
rcode1 low code_in1 1k
rcode2 low code_in2 1k
rcode3 low code_in3 1k
rcode4 low code_in4 1k

xdut vcc vdd 0 en band0 band1 vtune iref clk cal_en code_in0 code_in1 code_in2 code_in3 code_in4
+ lo_p lo_n cal_done code_out0 code_out1 code_out2 code_out3 code_out4 forgeclapp
xwells xdut.xcore.xp xdut.xcore.xn xdut.xcore.db0_p xdut.xcore.db0_n xdut.xcore.db1_p xdut.xcore.db1_n 0 varactor_wells

* kick at enable, 1 ns of 20 uA into one tank node
ikick 0 xdut.bp pulse(0 20u 5n 100p 100p 1n 1)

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
