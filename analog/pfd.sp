.subckt pfd vdd12 vss ref fb en up upb dn dnb

* state latches
* Each side is a flip-flop with its input tied high: y is precharged while the
* clock is low and pulled down by rst, and qb falls on a rising clock edge
* while y is high. An edge that arrives during reset is lost, as in any
* tri-state detector. Weak keepers hold y and qb, so that a clock stopped
* at either level leaves no node floating at ff and 125 c.
xmupr pcu rst vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u ; off in reset, so the precharge never fights xmunr
xmupc yu ref pcu vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmunr yu rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmupo qbu yu vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u ; ends the pulse
xmunc qbu ref bu vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u ; starts the pulse
xmuny bu yu vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
xmuqp qu qbu vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmuqn qu qbu vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
xmuyp yku yu vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmuyn yku yu vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmukp yu yku vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the reset
xmukn yu yku vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the precharge
xmuqkp qbu qu vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the clocked pull-down
xmuqkn qbu qu vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to xmupo

xmdpr pcd rst vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u ; as the up side
xmdpc yd fb pcd vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmdnr yd rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmdpo qbd yd vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmdnc qbd fb bd vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
xmdny bd yd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
xmdqp qd qbd vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmdqn qd qbd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
xmdyp ykd yd vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmdyn ykd yd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmdkp yd ykd vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the reset
xmdkn yd ykd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the precharge
xmdqkp qbd qd vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the clocked pull-down
xmdqkn qbd qd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to xmdpo

* reset with delay
* Both states set gives r. The three slow inverters keep both pump halves on
* for at least 150 ps at ff, which closes the dead zone, and no longer, because
* every picosecond of overlap adds up and down mismatch to the phase error.
xmrp1 r1 qbu vdd12 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmrp2 r qbd r1 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmrn1 r qbu vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmrn2 r qbd vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmd1p d1 r vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; long, sets the delay
xmd1n d1 r vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmd2p d2 d1 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmd3p d3 d2 vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmd3n d3 d2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
* rst is high while the delayed r is high or en is low
xmsp1 rst d3 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmsp2 rst en vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmsn1 rst d3 s1 vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmsn2 s1 en vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u

* switch drivers
* Each pair is a cross-coupled latch, nor for the pmos up switches and nand
* for the nmos down switches, so the pump branch turns on before the dummy
* branch turns off and its cascode node never floats. up starts from qu, which
* rises on the edge, and down from qdx, which falls on it, so both start and
* end through two gates and the pulse widths carry no driver skew.
xmxp qdx qd vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmxn qdx qd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u

xmlu1 lu1 qu vdd12 vdd12 sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u ; upb = nor(qu, up), drive 2
xmlu2 upb up lu1 vdd12 sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u
xmlu3 upb qu vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.429p as=0.429p pd=4.12u ps=4.12u
xmlu4 upb up vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.429p as=0.429p pd=4.12u ps=4.12u
xmlb1 lb1 qbu vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u ; up = nor(qbu, upb)
xmlb2 up upb lb1 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xmlb3 up qbu vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.429p as=0.429p pd=4.12u ps=4.12u
xmlb4 up upb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.429p as=0.429p pd=4.12u ps=4.12u

xmld1 dn qdx vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u ; dn = nand(qdx, dnb), drive 2
xmld2 dn dnb vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xmld3 dn qdx ld1 vss sg13_lv_nmos w=1.44u l=0.13u ng=2 ad=0.418p as=0.418p pd=4.04u ps=4.04u
xmld4 ld1 dnb vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2 ad=0.418p as=0.418p pd=4.04u ps=4.04u
xmle1 dnb qd vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u ; dnb = nand(qd, dn)
xmle2 dnb dn vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xmle3 dnb qd le1 vss sg13_lv_nmos w=1.44u l=0.13u ng=2 ad=0.418p as=0.418p pd=4.04u ps=4.04u
xmle4 le1 dn vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2 ad=0.418p as=0.418p pd=4.04u ps=4.04u

* wire loads
cw_yu yu vss 1f
cw_yd yd vss 1f
cw_yku yku vss 0.5f
cw_ykd ykd vss 0.5f
cw_qbu qbu vss 2f
cw_qbd qbd vss 2f
cw_qu qu vss 2f
cw_qd qd vss 2f
cw_qdx qdx vss 1f
cw_r r vss 1f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_rst rst vss 3f
.ends pfd
