* Centre-tapped differential coil, lumped model
.subckt coil cp cn ct
* 4.71 nH differential, Q 15 at 5 GHz
* Halves run cp to ct and ct to cn, so a differential current sees L + M in each half
* and an in-phase current only L - M.
l_half_p cp mid_p 1.57n
l_half_n mid_n cn 1.57n
k_halves l_half_p l_half_n 0.5
* winding loss, 9.86 Ohm differential at 5 GHz
r_loss_p mid_p ct 4.932
r_loss_n ct mid_n 4.932
.ends coil
