.subckt ring vdd27 vss vgp vtb op on

* cascode bias
* the cascodes sit 0.25 V under the loads, so each npn of the stack holds about one vbe
xrc1 vdd27 vcas vss rppd w=1u l=9.6u ; 2.5 kohm over 27 kohm, 0.25 v drop at 0.1 ma
xrc2 vcas vss vss rppd w=1u l=94u ; rest of the cascode divider
xcc vcas vss cap_cmim w=10u l=10u ; 150 ff, holds vcas against base current steps

* stage 1
xq1t1 t1 vtb vss vss npn13G2 Nx=1 ; eight one-emitter tails, because the kit draws the area of each instance apart (10 % sigma whatever its emitter count)
xq1t2 t1 vtb vss vss npn13G2 Nx=1
xq1t3 t1 vtb vss vss npn13G2 Nx=1
xq1t4 t1 vtb vss vss npn13G2 Nx=1
xq1t5 t1 vtb vss vss npn13G2 Nx=1
xq1t6 t1 vtb vss vss npn13G2 Nx=1
xq1t7 t1 vtb vss vss npn13G2 Nx=1
xq1t8 t1 vtb vss vss npn13G2 Nx=1
xq1a c1a n3 t1 vss npn13G2 Nx=2 ; two emitters, 1 ma each at the top band
xq1b c1b p3 t1 vss npn13G2 Nx=2 ; matches its partner
xq1c o1a vcas c1a vss npn13G2 Nx=2 ; cascode splits the 2 vbe stack under 1.4 v
xq1d o1b vcas c1b vss npn13G2 Nx=2 ; matches its partner
xm1a o1a vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; narrow enough to stay in triode at band 0, so the stage keeps its gain
xm1b o1b vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; matches its partner
xc1 o1a o1b cap_cmim w=8.2u l=8.2u ; 100 ff across the pair sets the band plan
xq1e vdd27 o1a n1 vss npn13G2 Nx=1 ; follower, 0.3 ma
xq1f vdd27 o1b p1 vss npn13G2 Nx=1 ; matches its partner
xr1e n1 vss vss rppd w=1u l=21u ; 5.6 kohm, 0.3 ma follower current
xr1f p1 vss vss rppd w=1u l=21u ; matches its partner

* stage 2
xq2t1 t2 vtb vss vss npn13G2 Nx=1 ; eight tails as in stage 1
xq2t2 t2 vtb vss vss npn13G2 Nx=1
xq2t3 t2 vtb vss vss npn13G2 Nx=1
xq2t4 t2 vtb vss vss npn13G2 Nx=1
xq2t5 t2 vtb vss vss npn13G2 Nx=1
xq2t6 t2 vtb vss vss npn13G2 Nx=1
xq2t7 t2 vtb vss vss npn13G2 Nx=1
xq2t8 t2 vtb vss vss npn13G2 Nx=1
xq2a c2a p1 t2 vss npn13G2 Nx=2 ; two emitters, 1 ma each at the top band
xq2b c2b n1 t2 vss npn13G2 Nx=2 ; matches its partner
xq2c o2a vcas c2a vss npn13G2 Nx=2 ; cascode splits the 2 vbe stack under 1.4 v
xq2d o2b vcas c2b vss npn13G2 Nx=2 ; matches its partner
xm2a o2a vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; narrow enough to stay in triode at band 0, so the stage keeps its gain
xm2b o2b vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; matches its partner
xc2 o2a o2b cap_cmim w=8.2u l=8.2u ; 100 ff across the pair sets the band plan
xq2e vdd27 o2a n2 vss npn13G2 Nx=1 ; follower, 0.3 ma
xq2f vdd27 o2b p2 vss npn13G2 Nx=1 ; matches its partner
xr2e n2 vss vss rppd w=1u l=21u ; 5.6 kohm, 0.3 ma follower current
xr2f p2 vss vss rppd w=1u l=21u ; matches its partner

* stage 3
xq3t1 t3 vtb vss vss npn13G2 Nx=1 ; eight tails as in stage 1
xq3t2 t3 vtb vss vss npn13G2 Nx=1
xq3t3 t3 vtb vss vss npn13G2 Nx=1
xq3t4 t3 vtb vss vss npn13G2 Nx=1
xq3t5 t3 vtb vss vss npn13G2 Nx=1
xq3t6 t3 vtb vss vss npn13G2 Nx=1
xq3t7 t3 vtb vss vss npn13G2 Nx=1
xq3t8 t3 vtb vss vss npn13G2 Nx=1
xq3a c3a p2 t3 vss npn13G2 Nx=2 ; two emitters, 1 ma each at the top band
xq3b c3b n2 t3 vss npn13G2 Nx=2 ; matches its partner
xq3c o3a vcas c3a vss npn13G2 Nx=2 ; cascode splits the 2 vbe stack under 1.4 v
xq3d o3b vcas c3b vss npn13G2 Nx=2 ; matches its partner
xm3a o3a vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; narrow enough to stay in triode at band 0, so the stage keeps its gain
xm3b o3b vgp vdd27 vdd27 sg13_hv_pmos w=60u l=0.4u ng=12 ad=12p as=12p pd=68u ps=68u ; matches its partner
xc3 o3a o3b cap_cmim w=8.2u l=8.2u ; 100 ff across the pair sets the band plan
xq3e vdd27 o3a n3 vss npn13G2 Nx=1 ; follower, 0.3 ma
xq3f vdd27 o3b p3 vss npn13G2 Nx=1 ; matches its partner
xr3e n3 vss vss rppd w=1u l=21u ; 5.6 kohm, 0.3 ma follower current
xr3f p3 vss vss rppd w=1u l=21u ; matches its partner

* outputs
xq4a vdd27 o3a op vss npn13G2 Nx=1 ; output follower into buffer and prescaler
xq4b vdd27 o3b on vss npn13G2 Nx=1 ; matches its partner
xr4a op vss vss rppd w=1u l=13u ; 3.5 kohm, 0.45 ma for the external load
xr4b on vss vss rppd w=1u l=13u ; matches its partner

* wire loads
cw_t1 t1 vss 1f
cw_t2 t2 vss 1f
cw_t3 t3 vss 1f
cw_o1a o1a vss 2f
cw_o1b o1b vss 2f
cw_o2a o2a vss 2f
cw_o2b o2b vss 2f
cw_o3a o3a vss 2f
cw_o3b o3b vss 2f
cw_p1 p1 vss 3f
cw_n1 n1 vss 3f
cw_p2 p2 vss 3f
cw_n2 n2 vss 3f
cw_p3 p3 vss 3f
cw_n3 n3 vss 3f
.ends ring
