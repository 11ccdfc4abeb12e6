* Centre-tapped differential coil, lumped model
.subckt coil cp cn ct
* 2.83 nH differential, Q 15 at 5 GHz: the smaller coil loses less in series, which
* the Clapp branch multiplies at the bases (design notes, second tank)
* Halves run cp to ct and ct to cn, so a differential current sees L + M in each half
* and an in-phase current only L - M.
l_half_p cp mid_p 0.942n
l_half_n mid_n cn 0.942n
k_halves l_half_p l_half_n 0.5
* winding loss, 5.92 Ohm differential at 5 GHz
r_loss_p mid_p ct 2.959
r_loss_n ct mid_n 2.959
.ends coil
