.subckt band_dac vdd27 vss ib b0 b1 b2 b3 isum

* each bit multiplies the current by 1.1 to the power of its weight, so every band step
* is the same share of the band current, as the relative tuning of the v2i needs
* the switched legs sit about 1.2 v lower than the others and lose 9 to 17 % of their current
* to channel-length modulation, so they are drawn wider by as much
* input, 1.1 ua a device
xmd ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 2 um length, twice minimum for matching

* input filter
* the bandgap's current noise would otherwise reach the ring's tails at the loop's crossover
* it settles from vdd33 before reset, and no band step moves it
xrf ib ibf vss rhigh w=1u l=200u ; 270 kohm, carries no dc current
xcf ibf vss cap_cmim w=70u l=70u m=2 ; 15 pf, 40 khz corner

* bit 0, times 1.1
xm0 p1 ibf vss vss sg13_hv_nmos w=2u l=2u ng=1 m=27 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 30 ua sets band 0
xm0x s0 ibf vss vss sg13_hv_nmos w=2.18u l=2u ng=1 m=3 ad=0.87p as=0.87p pd=5.16u ps=5.16u ; a tenth more
xs0 p1 b0 s0 vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xp1d p1 p1 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u
xp1o n2 p1 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u

* bit 1, times 1.21
xn2d n2 n2 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=17 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn2o p2 n2 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=17 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn2x s1 n2 vss vss sg13_hv_nmos w=2.08u l=2u ng=1 m=4 ad=0.83p as=0.83p pd=4.96u ps=4.96u ; 0.21 more
xs1 p2 b1 s1 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xp2d p2 p2 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u
xp2o n3 p2 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u

* bit 2, times 1.4641
xn3d n3 n3 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=21 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn3o p3 n3 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=21 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn3x s2 n3 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=11 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 0.4641 more
xs2 p3 b2 s2 vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.36p as=2.36p pd=13.2u ps=13.2u
xp3d p3 p3 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u
xp3o n4 p3 vdd27 vdd27 sg13_hv_pmos w=10u l=0.8u ng=2 ad=2.95p as=2.95p pd=16.2u ps=16.2u

* bit 3, times 2.1436
xn4d n4 n4 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=31 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn4o p4 n4 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=31 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xn4x s3 n4 vss vss sg13_hv_nmos w=2u l=2u ng=1 m=39 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 1.1436 more
xs3 p4 b3 s3 vss sg13_hv_nmos w=32u l=0.45u ng=8 ad=6.92p as=6.92p pd=39.5u ps=39.5u
xp4d p4 p4 vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; 0.8 um, twice minimum, feeds the tails
xp4o isum p4 vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; one to one copy

* wire loads
cw_ibf ibf vss 2f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_p1 p1 vss 2f
cw_n2 n2 vss 2f
cw_p2 p2 vss 2f
cw_n3 n3 vss 2f
cw_p3 p3 vss 2f
cw_n4 n4 vss 2f
cw_p4 p4 vss 3f
.ends band_dac
