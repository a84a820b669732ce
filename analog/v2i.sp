.subckt v2i vdd27 vss vc ib isum

* bias
xmbd ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 2.5 ua a device, 2 um for matching
xrf ib ibf vss rhigh w=1u l=200u ; 270 kohm filter against the bandgap's noise
xcf ibf vss cap_cmim w=70u l=70u m=2 ; 15 pf, 40 khz corner
xmbt pt ibf vss vss sg13_hv_nmos w=2u l=2u ng=1 m=28 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; 70 ua for the tails and the reference
xmpt pt pt vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 m=7 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua a device
xmta sa pt vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 m=3 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 30 ua tail
xmtb sb pt vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 m=3 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; matches its partner
xmtr vref pt vdd27 vdd27 sg13_hv_pmos w=4u l=1u ng=1 m=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua into the reference resistor

* reference, ib times an rppd, so it holds at every corner and temperature
xrr vref vss vss rppd w=0.5u l=115u ; 60 kohm, 0.6 v
xcr vref vss cap_cmim w=36u l=36u ; 2 pf, filters the resistor's noise

* degenerated pair
* hv pmos inputs, whose threshold keeps them saturated above the nmos diodes at vc = 0.35 v
xpa da vc sa sa sg13_hv_pmos w=20u l=1u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; wide, so its gm adds little to the degeneration
xpb db vref sb sb sg13_hv_pmos w=20u l=1u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; matches its partner
xrd sa sb vss rppd w=0.5u l=21u ; 11 kohm sets the tuning gain
xnda da da vss vss sg13_hv_nmos w=4u l=2u ng=1 m=4 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xndb db db vss vss sg13_hv_nmos w=4u l=2u ng=1 m=4 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xnoa ea da vss vss sg13_hv_nmos w=4u l=2u ng=1 m=4 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xnob eb db vss vss sg13_hv_nmos w=4u l=2u ng=1 m=4 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* translinear split of a copy of the tail current
* the copy steers the share that vc sets whatever the band, so the tuning is relative
xrt vdd27 top vss rppd w=1u l=22u ; 5.7 kohm, 0.35 v at 60 ua keeps xqa out of saturation at the top band
xqda top top ea vss npn13G2 Nx=1
xqdb top top eb vss npn13G2 Nx=1
xqc e isum vss vss npn13G2 Nx=1 ; copies the tail mirror diode
xqa fa ea e vss npn13G2 Nx=1 ; carries the share of db, which rises with vc
xqb fb eb e vss npn13G2 Nx=1 ; carries the rest
xmfd fa fa vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; 0.8 um, twice minimum, feeds the tails
xmfo isum fa vdd27 vdd27 sg13_hv_pmos w=12u l=0.8u ng=2 ad=3.3p as=3.3p pd=17.6u ps=17.6u ; returns 0.6 of the share to the tail diode
xmdd fb fb vdd27 vdd27 sg13_hv_pmos w=20u l=0.8u ng=4 ad=4.85p as=4.85p pd=26.9u ps=26.9u ; same drop as its partner, keeps xqb under 1.4 v

* wire loads
cw_ibf ibf vss 2f
cw_pt pt vss 2f
cw_sa sa vss 2f
cw_sb sb vss 2f
cw_da da vss 2f
cw_db db vss 2f
cw_ea ea vss 2f
cw_eb eb vss 2f
cw_e e vss 2f
cw_top top vss 1f
cw_fa fa vss 2f
cw_fb fb vss 1f
.ends v2i
