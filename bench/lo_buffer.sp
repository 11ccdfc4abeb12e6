* lo_buffer testbench: LO swing, saturation at the first-code swing, load on the tank
.include ../design/lo_buffer.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
* tank swing, each side's amplitude (a quarter of the differential peak to peak)
.param freq=5e9 amplitude=0.16
.option method=gear reltol=1e-4

* Stimulus
vsupply vcc 0 {vdd}
vmeter vcc vcc_buffer 0
* tank nodes at vbias (vcc less 50 mV), 25 Ohm each
vtank_p source_p 0 dc {vdd-0.05} ac 0.5 sin({vdd-0.05} {amplitude} {freq})
vtank_n source_n 0 dc {vdd-0.05} ac -0.5 sin({vdd-0.05} {-amplitude} {freq})
rsource_p source_p probe_p 25
vprobe_p probe_p bp 0
rsource_n source_n bn 25
venable enable_source 0 {vdd_logic}
renable enable_source enable 1k
* 20 uA mirror master and vbn filter
iref vcc master 20u
rref vcc master 1meg
xmaster master master 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rvbn master vbn 10k
cvbn vbn 0 5p
* LO load
cload_p outp 0 100f
cload_n outn 0 100f
rload outp outn 1k

* Device under test
xbuffer vcc_buffer 0 bp bn outp outn vbn enable lo_buffer

* Probes
.control
save v(outp) v(outn) v(bp) v(xbuffer.base_p) v(xbuffer.base_n) v(xbuffer.tail) i(vmeter) i(vprobe_p)

* Small-signal load on the tank at 5 GHz: bp's admittance with the two sides driven apart.
op
ac lin 1 5e9 5e9
let admittance = i(vprobe_p) / v(bp)
let input_small_ff = imag(admittance) / (2 * pi * 5e9) * 1e15
let input_small_us = real(admittance) * 1e6
echo "input_small_ff = $&input_small_ff"
echo "input_small_us = $&input_small_us"
destroy all

* Transients of 6 ns; figures from the last 2 ns on a 1 ps grid (samples 4000 to 6000).
* Old plots are dropped after each run, so that a failed run cannot reuse a vector.
* 0.64 Vppd at the bases: the low end of the calibrated swing, the least LO swing.
* 0.8 Vppd: the calibration's target, for the supply and the load on the tank.
* 1.7 Vppd: the largest first-code swing (1.39 Vppd, ss, -40 C, 1.43 V, bcs passives) plus 20%.
set lo_least = 10
set bc_forward = -10
set vce_max = 0
foreach level 0.16 0.2 0.425
  foreach f 4.45e9 5e9 5.7e9
    set wanted = 1
    if $level = 0.2
      if $f <> 5e9
        set wanted = 0
      end
    end
    if $wanted = 1
      alterparam amplitude = $level
      alterparam freq = $f
      reset
      tran 1p 6n 0 1p
      linearize
      let swing = v(outp) - v(outn)
      let window = swing[4000,6000]
      let lo_vppd_run = vecmax(window) - vecmin(window)
      * the pair: base over collector, collector over emitter
      let bc_p = v(xbuffer.base_p) - v(outn)
      let bc_n = v(xbuffer.base_n) - v(outp)
      let ce_p = v(outn) - v(xbuffer.tail)
      let ce_n = v(outp) - v(xbuffer.tail)
      let bc_run = max(vecmax(bc_p[4000,6000]), vecmax(bc_n[4000,6000]))
      let ce_run = max(vecmax(ce_p[4000,6000]), vecmax(ce_n[4000,6000]))
      if ce_run > $vce_max
        set vce_max = $&ce_run
      end
      if $level = 0.16
        if lo_vppd_run < $lo_least
          set lo_least = $&lo_vppd_run
        end
        if $f = 4.45e9
          echo "lo_vppd_low = $&lo_vppd_run"
        end
        if $f = 5e9
          echo "lo_vppd = $&lo_vppd_run"
        end
        if $f = 5.7e9
          echo "lo_vppd_high = $&lo_vppd_run"
        end
      end
      if $level = 0.2
        let supply = i(vmeter)
        let supply_ma = mean(supply[4000,6000]) * 1e3
        * load on the tank: bp's current in phase with dv/dt, and in phase with v
        let input_current = i(vprobe_p)
        let slope = deriv(v(bp))
        let base_level = v(bp)
        let ripple = v(bp) - mean(base_level[4000,6000])
        let charge_part = input_current * slope
        let slope_squared = slope * slope
        let loss_part = input_current * ripple
        let ripple_squared = ripple * ripple
        let input_ff = mean(charge_part[4000,6000]) / mean(slope_squared[4000,6000]) * 1e15
        let input_us = mean(loss_part[4000,6000]) / mean(ripple_squared[4000,6000]) * 1e6
        echo "lo_vppd_target = $&lo_vppd_run"
        echo "supply_ma = $&supply_ma"
        echo "input_ff = $&input_ff"
        echo "input_us = $&input_us"
      end
      if $level = 0.425
        echo "large swing at $f Hz: lo_vppd $&lo_vppd_run, base over collector $&bc_run V"
        if bc_run > $bc_forward
          set bc_forward = $&bc_run
        end
      end
      destroy all
    end
  end
end
echo "lo_vppd_least = $lo_least"
echo "bc_forward_v = $bc_forward"
echo "vce_max = $vce_max"
.endc

.end
