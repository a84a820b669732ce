.subckt divider vdd12 vss pout n4 n3 n2 n1 n0 step fdiv wclk

* 2/3 chain, divides pout by 4 + 2*n3 + n2
xfirst vdd12 vss pout n2 mod1 mo first div23
xsecond vdd12 vss first n3 vdd12 mod1 second div23

xcontrol vdd12 vss pout mo n4 n3 n2 n1 n0 step fdiv wclk divctl

* wire loads
cw_first first vss 3f
cw_mod1 mod1 vss 2f
cw_mo mo vss 4f
cw_second second vss 1f
.ends
