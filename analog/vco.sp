.subckt vco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on

xring vdd27 vss vgp vtb op on ring
xreplica vdd27 vss vtb vgp replica
xband_dac vdd27 vss ib_dac b0 b1 b2 b3 vtb band_dac
xv2i vdd27 vss vc ib_v2i vtb v2i

cw_vgp vgp vss 20f
cw_vtb vtb vss 20f
.ends vco
