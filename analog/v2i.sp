.subckt v2i vdd27 vss vc ib isum

* cascode bias, ib through a resistor and a diode
xrb ib bd vss rhigh w=1u l=88u ; 120 kohm, puts the cascode gate near 2 v
xmd bd bd vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u ; diode for ib, same size as the cascode

* keeps the cascode on when the input is cut off (cold, vc low)
xmb d1 bd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u ; 1 ua bleed

* degenerated input
xm1 d1 vc s1 vss sg13_lv_nmos w=40u l=1u ng=8 ad=8.1p as=8.1p pd=48.2u ps=48.2u ; wide, so its vgs moves little over the range
xr1 s1 vss vss rppd w=0.5u l=36.5u ; 19 kohm sets the tuning gain
xm2 d2 ib d1 vss sg13_hv_nmos w=10u l=1u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u ; keeps the lv input drain under 1 v

* output mirror into the tail diode
xmpd d2 d2 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u ; 0.8 um, twice minimum, feeds the tails
xmpo isum d2 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u ; one to one copy

* wire loads
cw_bd bd vss 1f
cw_d1 d1 vss 1f
cw_s1 s1 vss 1f
cw_d2 d2 vss 2f
.ends v2i
