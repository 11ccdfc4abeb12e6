* forgeclapp model: the tank bench's core and coil with the tail DAC that the model can turn on,
* for the tank .ac and the .noise runs. model/decks.py includes it after the models, cells
* and wells.sp.
.option method=gear

* Stimulus
* base and varactor bias as in the tank bench
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
vbias vbias_source 0 {vdd-0.05}
rbias vbias_source vbias 500
vvar vvar_source 0 {vdd*0.1}
rvar vvar_source vvar 20k
vtune vtune 0 0.1
rtune vtune ct 50
vlow low 0 0
vhigh high 0 {vdd_logic}
* Band and code words as DC levels, decoded to logic levels, so that one alter sets all
* bits. The band pins keep the tank bench's 1 kOhm.
vband_word band_word 0 0
bband0 band0_source 0 v = v(high) * (floor(v(band_word) + 0.5) - 2 * floor(v(band_word) / 2 + 0.25))
bband1 band1_source 0 v = v(high) * floor(v(band_word) / 2 + 0.25)
rband0 band0_source band0 1k
rband1 band1_source band1 1k
vcode_word code_word 0 0
bcode0 code0 0 v = v(high) * (floor(v(code_word) + 0.5) - 2 * floor(v(code_word) / 2 + 0.25))
bcode1 code1 0 v = v(high) * (floor(v(code_word) / 2 + 0.25) - 2 * floor(v(code_word) / 4 + 0.125))
bcode2 code2 0 v = v(high) * (floor(v(code_word) / 4 + 0.125) - 2 * floor(v(code_word) / 8 + 0.0625))
bcode3 code3 0 v = v(high) * (floor(v(code_word) / 8 + 0.0625) - 2 * floor(v(code_word) / 16 + 0.03125))
bcode4 code4 0 v = v(high) * floor(v(code_word) / 16 + 0.03125)
* Tail enable: low for .ac (tail off), from 1 ns in each transient. The noise deck sets
* venable_hold to the logic level for a tail that is on at the operating point.
ven enable_source enable_hold pulse(0 {vdd_logic} 1n 100p 100p 1 2)
venable_hold enable_hold 0 0
renable enable_source enable 1k
.csparam logic_level = {vdd_logic}
* mirror reference for the bias block, which feeds vbn alone
iref vcc iref 20u
rref vcc iref 1meg
* kick at enable, 200 uA for 1 ns
ikick 0 bp pulse(0 200u 1n 100p 100p 1n 1)
* base impedance probe and noise input
iprobe bn bp dc 0 ac 1

* Device under test
* the bias block's vbias and vvar stay apart; the core takes the tank bench's sources
xbias vcc vdd 0 iref high bias_enable vbn bias_vbias bias_vvar bias_ok bias
xdac vdd 0 tail_p tail_n vbn code0 code1 code2 code3 code4 enable band0 band1 tail_dac
xcore vcc vdd 0 bp bn cp cn emp emn vbias vvar band0 band1 clapp_core
xwells xcore.xp xcore.xn xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n 0 varactor_wells
xcore_wires xcore.xp xcore.xn 0 clapp_core_wires
* wire estimate between the cells, as in the tank bench
cwire_bp bp 0 10f
cwire_bn bn 0 10f
cwire_emp emp 0 10f
cwire_emn emn 0 10f
cwire_cp cp 0 20f
cwire_cn cn 0 20f
xcoil cp cn ct coil

* Probes
* v(bp) - v(bn) in the analyses; tail current through these
vtail_p emp tail_p 0
vtail_n emn tail_n 0
