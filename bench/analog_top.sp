* The analog blocks of forgeclapp.sp without the logic: the tail code is held at the DAC pins
* (code0 to code4) by the bench. The bench drives vcc, vdd, iref, en, vtune, band0 and band1.
xbias vcc vdd 0 iref en enable vbn vbias vvar bias_ok bias
xdac vdd 0 emp emn vbn code0 code1 code2 code3 code4 enable band0 band1 tail_dac
xcore vcc vdd 0 bp bn cp cn emp emn vbias vvar band0 band1 clapp_core
xwells xcore.xp xcore.xn xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n 0 varactor_wells
xcore_wires xcore.xp xcore.xn 0 clapp_core_wires
* wire estimate between the cells: 100 um base runs to the detector and buffer, 100 um
* emitter runs to the DAC, 200 um coil ends
cwire_bp bp 0 10f
cwire_bn bn 0 10f
cwire_emp emp 0 10f
cwire_emn emn 0 10f
cwire_cp cp 0 20f
cwire_cn cn 0 20f
xcoil cp cn ct coil
xrtune vtune ct 0 rppd w=2u l=0.4u
xdetector vcc 0 bp bn vbn det rep_upper rep_lower peak_detector
xbuffer vcc 0 bp bn lo_p lo_n vbn enable lo_buffer

* LO load and comparator inputs (det feeds both comparators)
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
cdet det 0 50f
crep_upper rep_upper 0 25f
crep_lower rep_lower 0 25f
