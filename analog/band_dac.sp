.subckt band_dac vdd27 vss ib b0 b1 b2 b3 isum

* bias input, 1.25 uA a device
xmd ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=8 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 2 um length, twice minimum for matching

* binary cells, 11.25 uA a unit, with series switches
xm0 s0 ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; unit cell, 9 devices
xm1 s1 ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=18 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; two units
xm2 s2 ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=36 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; four units
xm3 s3 ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=72 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; eight units
xs0 sum b0 s0 vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 4 um for one unit
xs1 sum b1 s1 vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.36p as=2.36p pd=13.2u ps=13.2u ; scaled with its cell
xs2 sum b2 s2 vss sg13_hv_nmos w=16u l=0.45u ng=4 ad=3.88p as=3.88p pd=21.9u ps=21.9u ; scaled with its cell
xs3 sum b3 s3 vss sg13_hv_nmos w=32u l=0.45u ng=8 ad=6.92p as=6.92p pd=39.5u ps=39.5u ; scaled with its cell

* offset cell, always on
xmo sum ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=29 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 36 ua sets band 0

* output mirror, sourced into the tail diode
xmpd sum sum vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; 0.8 um, twice minimum, feeds the tails
xmpo isum sum vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; one to one copy

* wire loads
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_sum sum vss 3f
.ends band_dac
