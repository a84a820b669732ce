.subckt ortus vdd33 vdd12 vss ref ldo_en pg b0 b1 b2 b3 icp1 icp0 hold1 hold0 pfd_en
+ n4 n3 n2 n1 n0 fdiv wclk out

* bias and supply
xbandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 vss vbg ldo_en vdd27 pg ldo

* oscillator
xvco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
xbuf vdd27 vdd12 vss op on out vco_buf

* divider chain
xprescaler vdd27 vdd12 vss op on step ib_pre pout prescaler
xdivider vdd12 vss pout n4 n3 n2 n1 n0 step fdiv wclk divider

* detector, pump and filter
xpfd vdd12 vss ref fdiv pfd_en up upb dn dnb pfd
xcp vdd12 vss up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
xlpf vc vss lpf

* wire loads between blocks
cw_op op vss 12f
cw_on on vss 12f
cw_pout pout vss 6f
cw_step step vss 4f
cw_fdiv fdiv vss 5f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vc vc vss 8f
cw_vbg vbg vss 10f
cw_ib_dac ib_dac vss 8f
cw_ib_v2i ib_v2i vss 8f
cw_ib_cp ib_cp vss 8f
cw_ib_pre ib_pre vss 8f
.ends
