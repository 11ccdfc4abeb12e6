* lo_buffer testbench
.include ../design/lo_buffer.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2
.param freq=5e9
.option method=gear reltol=1e-4

* supply, buffer current through vmeter
vsupply vcc 0 {vdd}
vmeter vcc vcc_buffer 0

* tank nodes, 0.2 V a side, 25 Ohm each
vtank_p source_p 0 sin({vdd-0.05} 0.2 {freq})
vtank_n source_n 0 sin({vdd-0.05} -0.2 {freq})
rsource_p source_p bp 25
rsource_n source_n bn 25

* enable from the logic supply
venable enable_source 0 {vdd_logic}
renable enable_source enable 1k

* 20 uA mirror master and vbn filter
iref vcc master 20u
rref vcc master 1meg
xmaster master master 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rvbn master vbn 10k
cvbn vbn 0 5p

xbuffer vcc_buffer 0 bp bn outp outn vbn enable lo_buffer

* LO load
cload_p outp 0 100f
cload_n outn 0 100f
rload outp outn 1k

.save v(outp) v(outn) v(bp) v(source_p) v(xbuffer.tail) i(vmeter)

.control
* Figures come from the last 2 ns of 6 ns, on a 1 ps grid (samples 4000 to 6000).
tran 1p 6n 0 1p
linearize
let swing = v(outp) - v(outn)
let window = swing[4000,6000]
let lo_vppd = vecmax(window) - vecmin(window)
let supply = i(vmeter)
let supply_ma = mean(supply[4000,6000]) * 1e3
let vce_p = v(outn) - v(xbuffer.tail)
let vce_n = v(outp) - v(xbuffer.tail)
let vce_max = max(vecmax(vce_p), vecmax(vce_n))
* input capacitance: the part of the bp current in phase with dv/dt
let input_current = (v(source_p) - v(bp)) / 25
let slope = deriv(v(bp))
let in_phase = input_current * slope
let slope_squared = slope * slope
let input_ff = mean(in_phase[4000,6000]) / mean(slope_squared[4000,6000]) * 1e15
echo "lo_vppd = $&lo_vppd"
echo "supply_ma = $&supply_ma"
echo "vce_max = $&vce_max"
echo "input_ff = $&input_ff"

* band edges
* Old plots are dropped first, so that a failed run cannot reuse the 5 GHz vectors.
destroy all
alterparam freq=4.45e9
reset
tran 1p 6n 0 1p
linearize
let swing = v(outp) - v(outn)
let window = swing[4000,6000]
let lo_vppd_low = vecmax(window) - vecmin(window)
echo "lo_vppd_low = $&lo_vppd_low"

destroy all
alterparam freq=5.7e9
reset
tran 1p 6n 0 1p
linearize
let swing = v(outp) - v(outn)
let window = swing[4000,6000]
let lo_vppd_high = vecmax(window) - vecmin(window)
echo "lo_vppd_high = $&lo_vppd_high"
.endc

.end
