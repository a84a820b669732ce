.subckt replica vdd27 vss vtb vgp

* tail mirror input
xqd vtb vtb vss vss npn13G2 Nx=1 ; one emitter, an eighth of a ring tail
xcb vtb vss cap_cmim w=57.7u l=57.7u ; 5 pf, holds the tails while the ring starts, which would otherwise ring the load loop for 10 ns

* replica half stage at half the ring current
xqh vdd27 vdd27 hi vss npn13G2 Nx=1 ; gives the high input level of a switched pair
xrh hi vss vss rppd w=1u l=21u ; same follower current as the ring
xrc1 vdd27 vcas vss rhigh w=1u l=8u ; 0.25 v under the supply, as in the ring
xrc2 vcas vss vss rhigh w=1u l=80u ; rest of the cascode divider, 20 ua
xqt1 tail vtb vss vss npn13G2 Nx=1 ; half a ring tail, as four instances, so that its ratio to each ring tail holds within about 6 % sigma
xqt2 tail vtb vss vss npn13G2 Nx=1
xqt3 tail vtb vss vss npn13G2 Nx=1
xqt4 tail vtb vss vss npn13G2 Nx=1
xqa col hi tail vss npn13G2 Nx=2 ; the conducting half of a pair
xqc rep vcas col vss npn13G2 Nx=2 ; same cascode as the ring
xml rep vgp vdd27 vdd27 sg13_hv_pmos w=30u l=0.4u ng=6 ad=6p as=6p pd=34u ps=34u ; half a ring load

* swing reference, 0.45 V under the supply at 27 c
* rhigh in the lower leg makes the swing grow about 1000 ppm/c, which slows the upper bands
* more than the lower ones when hot, so that one ptat bias holds every band
xrr1 vdd27 ref vss rppd w=1u l=86.5u ; 22.5 kohm, 0.45 v at 20 ua
xrr2 ref mref vss rhigh w=1u l=37.5u
xrr3 mref vss vss rppd w=0.5u l=108u ; about half the lower leg, sets the share of rhigh

* level shift into the amplifier
xqsa vdd27 rep sa vss npn13G2 Nx=1 ; shifts both inputs down one vbe
xqsb vdd27 ref sb vss npn13G2 Nx=1 ; matches its partner
xrsa sa vss vss rhigh w=1u l=38u ; 52 kohm, 27 ua
xrsb sb vss vss rhigh w=1u l=38u ; matches its partner

* load amplifier
xma da sa st vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; long for offset
xmb vgp sb st vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; matches its partner
xrt st vss vss rhigh w=1u l=14u ; 19 kohm tail, about 35 ua
xmpa da da vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; long for offset
xmpb vgp da vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; matches its partner
* dominant pole on vgp, returned to vdd27 so supply steps reach the load gates equally
xcg vgp vdd27 cap_cmim w=20u l=20u ; 600 ff, dominant pole of the load loop

* wire loads
cw_hi hi vss 1f
cw_tail tail vss 1f
cw_col col vss 1f
cw_rep rep vss 2f
cw_ref ref vss 1f
cw_mref mref vss 1f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_st st vss 1f
cw_da da vss 1f
cw_vgp vgp vss 10f
cw_vtb vtb vss 10f
.ends replica
