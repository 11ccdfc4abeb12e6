* forgeclapp tank benches: stimulus, core and probes, shared by the schematic and extracted decks
* The including deck gives the cells, models and wells.
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
* base and varactor bias as the bias block sets them
vbias vbias_source 0 {vdd-0.05}
rbias vbias_source vbias 500
vvar vvar_source 0 {vdd*0.1}
rvar vvar_source vvar 20k
vtune vtune 0 0.1
rtune vtune ct 50
vband band_source 0 0
rband0 band_source band0 1k
rband1 band_source band1 1k
vlow low 0 0

xcore vcc vdd 0 bp bn cp cn emp emn vbias vvar band0 band1 clapp_core
xwells xcore.xp xcore.xn xcore.db0_p xcore.db0_n xcore.db1_p xcore.db1_n 0 varactor_wells
* wire estimate between the cells: 100 um base runs to the detector and buffer, 100 um
* emitter runs to the DAC, 200 um coil ends
cwire_bp bp 0 10f
cwire_bn bn 0 10f
cwire_emp emp 0 10f
cwire_emn emn 0 10f
cwire_cp cp 0 20f
cwire_cn cn 0 20f
xcoil cp cn ct coil
* Tail off: the HBTs carry no current, so this is the tank and the feedback caps alone.
* The series branch resonates first, near 5 GHz; the oscillation mode is the parallel
* resonance above it, where the phase falls through zero.
xdac vdd 0 emp emn vbn low low low low low low low low tail_dac
rvbn vbn 0 100k

iprobe bn bp dc 0 ac 1

.control
save v(bp) v(bn)
* band 00 at vtune 0.1 V is the highest edge, band 11 at 1.1 V the lowest
foreach tune 0.1 1.1
  alter vtune dc = $tune
  if $tune > 0.5
    alter vband dc = 1.2
  end
  ac lin 801 4e9 7e9
  let z = v(bp) - v(bn)
  let phase = cph(z)
  meas ac f_zero when phase=0 fall=1
  let magnitude = mag(z)
  meas ac r_bases find magnitude at=f_zero
  let df = 1e6
  meas ac phase_below find phase at=f_zero-df
  meas ac phase_above find phase at=f_zero+df
  let q = f_zero / 2 * abs(phase_above - phase_below) / (2 * df)
  let f_ghz = f_zero / 1e9
  echo "vtune $tune: f_ghz = $&f_ghz"
  echo "q = $&q"
  echo "r_bases_ohm = $&r_bases"
end
quit
.endc
