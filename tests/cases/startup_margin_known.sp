* forgeclapp start-up margin probe on a known answer: parallel RLC and an ideal pair
* A plain tank, 200 Ohm, 2 nH and 0.5 pF between the bases (5.03 GHz), read by the bench's
* own probe (bench/startup_margin_probe.sp). Two behavioural sources set each edge's known
* conductances: the tank's own loss, and the pair's negative conductance while en is high.
*
* | edge  | vtune | G tank | R tank  | pair  | margin |
* |-------|-------|--------|---------|-------|--------|
* | 00    | 0.1 V | 4.0 mS | 250 Ohm | 7.0   | 1.75   |
* | 00    | 1.1 V | 3.5    | 286     | 6.0   | 1.714  |
* | 01    | 0.1 V | 3.0    | 333     | 4.2   | 1.40   |
* | 01    | 1.1 V | 2.5    | 400     | 4.0   | 1.60   |
* | 10    | 0.1 V | 4.5    | 222     | 7.2   | 1.60   |
* | 10    | 1.1 V | 5.0    | 200     | 9.0   | 1.80   |
* | 11    | 0.1 V | 2.0    | 500     | 3.6   | 1.80   |
* | 11    | 1.1 V | 1.5    | 667     | 2.4   | 1.60   |
* The lowest R (band 10, vtune 1.1 V) and the least margin (band 01, vtune 0.1 V) fall on
* different edges, so the check also covers the choice of edge.
* expected margin_lowest_r = 1.8
* expected margin_min = 1.4
* The ideal pair adds no capacitance, so the tail-off crossing is the tail-on one.
* expected margin_own_min = 1.4
.param vdd_logic=1.2

* stimulus: en, vtune and band pins under the names bench/fixture.sp gives them
ven en_source 0 {vdd_logic}
ren en_source en 1k
vtune vtune 0 0.1
vlow low 0 0
vband band_source 0 {vdd_logic}
rband0_high band_source band0 1e9
rband0_low low band0 1k
rband1_high band_source band1 1e9
rband1_low low band1 1k

* device under test
.subckt known_tank en band0 band1 vtune
* tank: 200 Ohm, 2 nH in two grounded halves, 0.5 pF
rtank bp bn 200
l_half_p bp 0 1n
l_half_n bn 0 1n
ctank bp bn 0.5p
* Edge, 0 to 7: 4 band1 + 2 band0 + vtune step. The sources are linear in v(bp, bn),
* which is zero at the operating point, so the .ac sees exactly the conductance written.
bedge edge 0 v = 4 * v(band1) / {vdd_logic} + 2 * v(band0) / {vdd_logic} + (v(vtune) - 0.1)
* loss taken off the 200 Ohm's 5 mS, in mS by edge, so that R differs between edges
bloss_offset bp bn i = -1e-3 * v(bp, bn) * pwl(v(edge), 0, 1, 1, 1.5, 2, 2, 3, 2.5, 4, 0.5, 5, 0, 6, 3, 7, 3.5)
* ideal pair, negative conductance in mS by edge, scaled by en
bpair bp bn i = -1e-3 * v(bp, bn) * v(en) / {vdd_logic} * pwl(v(edge), 0, 7, 1, 6, 2, 4.2, 3, 4, 4, 7.2, 5, 9, 6, 3.6, 7, 2.4)
.ends known_tank
xdut en band0 band1 vtune known_tank

* probes
.include ../../bench/startup_margin_probe.sp
.end
