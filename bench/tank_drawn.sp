* forgeclapp tank, drawn core: differential impedance at the bases with the tail off, Q at both band edges
* The extraction holds the wires inside the core, so this deck adds no estimate there.
.include ../design/clapp_core.sp
.include ../design/coil.sp
.include ../design/tail_dac.sp
.include wells.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.5 vdd_logic=1.2

.include tank_circuit.sp
.end
