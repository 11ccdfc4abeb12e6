* LO buffer
.subckt lo_buffer vcc vss inp inn outp outn vbn enable

* switching pair
xpair_p outn inp tail vss npn13G2 Nx=1 ; one emitter unit: least load on the tank
xpair_n outp inn tail vss npn13G2 Nx=1

* collector loads
xload_p vcc outn vss rppd w=2u l=3u b=0 ; 420 Ohm: 0.44 Vppd at 5.7 GHz, fast corner
xload_n vcc outp vss rppd w=2u l=3u b=0

* tail and enable switch
xtail tail vbn switch vss sg13_lv_nmos w=48u l=0.5u ng=6 as=16.3p ad=16.3p ps=52u pd=52u ; 48x master: 1.16 mA
xenable switch enable vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=45.4u pd=45.4u ; 20 mV drop at the full tail current

* wire estimate, 100 um to the LO port
cwire_outp outp vss 10f
cwire_outn outn vss 10f

.ends lo_buffer
