.subckt bandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre

* core mirror
xm1 a gp vdd33 vdd33 sg13_hv_pmos w=8u l=16u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u ; 10 ua, long, high overdrive keeps the copies matched
xm2 b gp vdd33 vdd33 sg13_hv_pmos w=8u l=16u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xm3 vbg gp vdd33 vdd33 sg13_hv_pmos w=8u l=16u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u

* vbe and delta vbe branches
xq1a a a vss vss npn13G2 Nx=1 ; four instances, the kit draws each one's area apart
xq1b a a vss vss npn13G2 Nx=1
xq1c a a vss vss npn13G2 Nx=1
xq1d a a vss vss npn13G2 Nx=1
xr1 b c2 vss rppd w=1u l=89u ; 23 kohm, sets the ptat share
xq2a c2 c2 vss vss npn13G2 Nx=10 ; 25 to 1 emitter ratio, 83 mv delta vbe
xq2b c2 c2 vss vss npn13G2 Nx=10
xq2c c2 c2 vss vss npn13G2 Nx=10
xq2d c2 c2 vss vss npn13G2 Nx=10
xq2e c2 c2 vss vss npn13G2 Nx=10
xq2f c2 c2 vss vss npn13G2 Nx=10
xq2g c2 c2 vss vss npn13G2 Nx=10
xq2h c2 c2 vss vss npn13G2 Nx=10
xq2i c2 c2 vss vss npn13G2 Nx=10
xq2j c2 c2 vss vss npn13G2 Nx=10
xr2a a vss vss rppd w=0.5u l=202.4u ; 105 kohm, sets the ctat share
xr2b b vss vss rppd w=0.5u l=202.4u

* output resistor
xr3 vbg vss vss rppd w=0.5u l=232.7u ; 120 kohm, vbg = 1.2 v at 10 ua
xcbg vbg vss cap_cmim w=10u l=10u ; 150 ff, filters the 120 kohm node

* amplifier
* pmos inputs because a and b sit one vbe above vss
xmt tail gp vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua tail
xmia da a tail vdd33 sg13_hv_pmos w=32u l=8u ng=4 ad=6.4p as=6.4p pd=33.6u ps=33.6u ; large, its offset reaches vbg about five times
xmib y b tail vdd33 sg13_hv_pmos w=32u l=8u ng=4 ad=6.4p as=6.4p pd=33.6u ps=33.6u
xmla da da vss vss sg13_hv_nmos w=8u l=8u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xmlb y da vss vss sg13_hv_nmos w=8u l=8u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xcc y vss cap_cmim w=52u l=52u ; 4 pf, dominant pole

* mirror gate driver
xmd gp y vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmg gp gp vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; diode keeps gp a low impedance node

* start-up
* xms injects a few ua into the mirror until q1 conducts. It stays below the
* working current at every corner, so the amplifier can always take over.
xmsp x vss vdd33 vdd33 sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u ; 1.5 to 3.4 ua pull-up
xmsc x vbg qs vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u ; cascode keeps qs under 1.4 v
xqs qs a vss vss npn13G2 Nx=8 ; copies q1, twice its current
xms gp x vss vss sg13_hv_nmos w=0.5u l=30u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u ; 3 to 9 ua injection
xmsy vdd33 x y vss sg13_hv_nmos w=0.5u l=10u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u ; also lifts the amplifier output, which is slow near the zero state

* oscillator band bias, ptat, because the ring slows by about 1500 ppm/c at a fixed tail current
xqp1 pc a vss vss npn13G2 Nx=2 ; copies q1, 9.3 ua in all, as five instances for matching
xqp2 pc a vss vss npn13G2 Nx=2
xqp3 pc a vss vss npn13G2 Nx=2
xqp4 pc a vss vss npn13G2 Nx=2
xqp5 pc a vss vss npn13G2 Nx=2
xmpc pd cg pc vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; cascode holds xqp near the vce of q1
xmpd pd pd vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmo1 ib_dac pd vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
* 0.45 ua flat taken back, which steepens the ptat share by 5 %
xmsf sf gp vdd33 vdd33 sg13_hv_pmos w=0.5u l=22u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xnsd sf sf vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xnso ib_dac sf vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmcg cg gp vdd33 vdd33 sg13_hv_pmos w=1u l=8u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u ; 2.5 ua into two vbe for the cascode gate
xqg1 cg cg g1 vss npn13G2 Nx=1
xqg2 g1 g1 vss vss npn13G2 Nx=1

* bias outputs
xmo2 ib_v2i gp vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua, vbg over r3
xmo3 ib_cp gp vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmo4 ib_pre gp vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* wire loads
cw_gp gp vss 5f
cw_a a vss 2f
cw_b b vss 2f
cw_c2 c2 vss 1f
cw_y y vss 2f
cw_da da vss 1f
cw_tail tail vss 1f
cw_x x vss 1f
cw_qs qs vss 1f
cw_pc pc vss 1f
cw_pd pd vss 1f
cw_cg cg vss 1f
cw_sf sf vss 1f
.ends bandgap
