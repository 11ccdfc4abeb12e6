* peak detector with matched replica, two thresholds
* det crosses rep_upper at 0.826 Vppd and rep_lower at 0.766 Vppd (block bench, tt); the
* comparators on them give cmp_upper and cmp_lower.
.subckt peak_detector vcc vss bp bn vbn det rep_upper rep_lower

* divider, 41 matched units of 1.5 kOhm
* The upper threshold is the drop across the 5 middle units, 5/41 of vcc, so it tracks
* vcc and not the sheet resistance. The replica tap sits at 32/41 of vcc.
xdivider1 vcc divider1 vss rppd w=1u l=5.5u b=0 ; 25 uA string, stiff against the base currents
xdivider2 divider1 divider2 vss rppd w=1u l=5.5u b=0
xdivider3 divider2 divider3 vss rppd w=1u l=5.5u b=0
xdivider4 divider3 divider4 vss rppd w=1u l=5.5u b=0
xdivider5 divider4 divider5 vss rppd w=1u l=5.5u b=0
xdivider6 divider5 divider6 vss rppd w=1u l=5.5u b=0
xdivider7 divider6 divider7 vss rppd w=1u l=5.5u b=0
xdivider8 divider7 divider8 vss rppd w=1u l=5.5u b=0
xdivider9 divider8 tap_replica vss rppd w=1u l=5.5u b=0
xdivider10 tap_replica divider10 vss rppd w=1u l=5.5u b=0
xdivider11 divider10 divider11 vss rppd w=1u l=5.5u b=0
xdivider12 divider11 divider12 vss rppd w=1u l=5.5u b=0
xdivider13 divider12 divider13 vss rppd w=1u l=5.5u b=0
xdivider14 divider13 tap_follower vss rppd w=1u l=5.5u b=0
xdivider15 tap_follower divider15 vss rppd w=1u l=5.5u b=0
xdivider16 divider15 divider16 vss rppd w=1u l=5.5u b=0
xdivider17 divider16 divider17 vss rppd w=1u l=5.5u b=0
xdivider18 divider17 divider18 vss rppd w=1u l=5.5u b=0
xdivider19 divider18 divider19 vss rppd w=1u l=5.5u b=0
xdivider20 divider19 divider20 vss rppd w=1u l=5.5u b=0
xdivider21 divider20 divider21 vss rppd w=1u l=5.5u b=0
xdivider22 divider21 divider22 vss rppd w=1u l=5.5u b=0
xdivider23 divider22 divider23 vss rppd w=1u l=5.5u b=0
xdivider24 divider23 divider24 vss rppd w=1u l=5.5u b=0
xdivider25 divider24 divider25 vss rppd w=1u l=5.5u b=0
xdivider26 divider25 divider26 vss rppd w=1u l=5.5u b=0
xdivider27 divider26 divider27 vss rppd w=1u l=5.5u b=0
xdivider28 divider27 divider28 vss rppd w=1u l=5.5u b=0
xdivider29 divider28 divider29 vss rppd w=1u l=5.5u b=0
xdivider30 divider29 divider30 vss rppd w=1u l=5.5u b=0
xdivider31 divider30 divider31 vss rppd w=1u l=5.5u b=0
xdivider32 divider31 divider32 vss rppd w=1u l=5.5u b=0
xdivider33 divider32 divider33 vss rppd w=1u l=5.5u b=0
xdivider34 divider33 divider34 vss rppd w=1u l=5.5u b=0
xdivider35 divider34 divider35 vss rppd w=1u l=5.5u b=0
xdivider36 divider35 divider36 vss rppd w=1u l=5.5u b=0
xdivider37 divider36 divider37 vss rppd w=1u l=5.5u b=0
xdivider38 divider37 divider38 vss rppd w=1u l=5.5u b=0
xdivider39 divider38 divider39 vss rppd w=1u l=5.5u b=0
xdivider40 divider39 divider40 vss rppd w=1u l=5.5u b=0
xdivider41 divider40 vss vss rppd w=1u l=5.5u b=0

* follower, bp side
xcouple_p bp base_p cap_cmim w=16.7u l=16.7u ; 420 fF: 0.96 of the swing reaches the base, trims the threshold
xbias_p1 tap_follower bias_p1 vss rppd w=0.5u l=10u b=0 ; 20 kOhm in four units, 4x the replica base resistor
xbias_p2 bias_p1 bias_p2 vss rppd w=0.5u l=10u b=0
xbias_p3 bias_p2 bias_p3 vss rppd w=0.5u l=10u b=0
xbias_p4 bias_p3 base_p vss rppd w=0.5u l=10u b=0
xfollower_p1 vcc base_p det vss npn13G2 Nx=1 ; four separate devices for matching
xfollower_p2 vcc base_p det vss npn13G2 Nx=1
xfollower_p3 vcc base_p det vss npn13G2 Nx=1
xfollower_p4 vcc base_p det vss npn13G2 Nx=1

* follower, bn side
xcouple_n bn base_n cap_cmim w=16.7u l=16.7u ; 420 fF: 0.96 of the swing reaches the base, trims the threshold
xbias_n1 tap_follower bias_n1 vss rppd w=0.5u l=10u b=0 ; 20 kOhm in four units, 4x the replica base resistor
xbias_n2 bias_n1 bias_n2 vss rppd w=0.5u l=10u b=0
xbias_n3 bias_n2 bias_n3 vss rppd w=0.5u l=10u b=0
xbias_n4 bias_n3 base_n vss rppd w=0.5u l=10u b=0
xfollower_n1 vcc base_n det vss npn13G2 Nx=1 ; four separate devices for matching
xfollower_n2 vcc base_n det vss npn13G2 Nx=1
xfollower_n3 vcc base_n det vss npn13G2 Nx=1
xfollower_n4 vcc base_n det vss npn13G2 Nx=1

* hold
xhold det vss cap_cmim w=32u l=32u ; 1.5 pF: 13 mV/ns slew with the 20 uA sink
xsink det vbn vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x master: 20 uA
xbleed det vss vss rhigh w=0.5u l=300u b=0 ; 970 kOhm: under 5% of the sink at every corner

* replica
* The replica runs at 40 uA, about 0.6 of the followers' peak current per device,
* which cancels most of the threshold's temperature drift.
xbias_replica tap_replica base_replica vss rppd w=0.5u l=10u b=0 ; same base current drop as the followers
xreplica1 vcc base_replica rep_upper vss npn13G2 Nx=1 ; matches the follower quad
xreplica2 vcc base_replica rep_upper vss npn13G2 Nx=1
xreplica3 vcc base_replica rep_upper vss npn13G2 Nx=1
xreplica4 vcc base_replica rep_upper vss npn13G2 Nx=1

* lower threshold
* The replica's own 40 uA through 330 Ohm sets rep_lower a fixed drop under rep_upper.
xlower rep_upper rep_lower vss rppd w=1u l=1u b=0 ; 330 Ohm: 13 mV, lower threshold 0.06 Vppd under the upper
xreplica_sink1 rep_lower vbn vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x master: 40 uA
xreplica_sink2 rep_lower vbn vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimate, 30 um to each comparator
cwire_det det vss 6f
cwire_rep_upper rep_upper vss 3f
cwire_rep_lower rep_lower vss 3f

.ends peak_detector
