* The analog blocks of forgeclapp.sp without the logic: the tail code is held at the DAC pins
* (code0 to code4) by the bench. The bench drives vcc, vdd, iref, en, vtune, band0 and band1.
xbias vcc vdd 0 iref en enable vbn vbias vvar bias_ok bias
xdac vdd 0 emp emn vbn code0 code1 code2 code3 code4 enable tail_dac
xcore vcc vdd 0 bp bn cp cn emp emn vbias vvar band0 band1 clapp_core
xcoil cp cn ct coil
xrtune vtune ct 0 rppd w=2u l=0.4u
xdetector vcc 0 bp bn vbn det rep peak_detector
xbuffer vcc 0 bp bn lo_p lo_n vbn enable lo_buffer

* LO load and comparator inputs
cload_p lo_p 0 100f
cload_n lo_n 0 100f
rload lo_p lo_n 1k
cdet det 0 25f
crep rep 0 25f
