* Pump and hold. The up and down currents of each code at mid range scale a shape
* measured over vc at the default code, so the pump runs out of headroom at the rails
* as the transistors do. While held, the pump is off and vc is pulled to the hold
* level through cp_hold_r.
.subckt pump up dn icp1 icp0 hold1 hold0 vc

* controls as 0 to 1
bc1 c1 0 v=v(icp1)/{vdd}
bc0 c0 0 v=v(icp0)/{vdd}
bh1 h1 0 v=v(hold1)/{vdd}
bh0 h0 0 v=v(hold0)/{vdd}
bsource source 0 v=v(up)/{vdd}
bsink sink 0 v=v(dn)/{vdd}

* currents of the code at mid range, hold level
bup_mid up_mid 0 v=(1 - v(c1))*(1 - v(c0))*{cp_up_0} + (1 - v(c1))*v(c0)*{cp_up_1}
+ + v(c1)*(1 - v(c0))*{cp_up_2} + v(c1)*v(c0)*{cp_up_3}
bdn_mid dn_mid 0 v=(1 - v(c1))*(1 - v(c0))*{cp_dn_0} + (1 - v(c1))*v(c0)*{cp_dn_1}
+ + v(c1)*(1 - v(c0))*{cp_dn_2} + v(c1)*v(c0)*{cp_dn_3}
bheld held 0 v=1 - (1 - v(h1))*(1 - v(h0))
blevel level 0 v=v(h0)*(1 - v(h1))*{cp_hold_low} + v(h1)*(1 - v(h0))*{cp_hold_mid}
+ + v(h1)*v(h0)*{cp_hold_high}

* shapes over vc, 1 at mid range
bup_shape up_shape 0 v=pwl(v(vc),
+ 0, {cp_up_shape_00}, {1*vdd/12}, {cp_up_shape_01}, {2*vdd/12}, {cp_up_shape_02}, {3*vdd/12}, {cp_up_shape_03},
+ {4*vdd/12}, {cp_up_shape_04}, {5*vdd/12}, {cp_up_shape_05}, {6*vdd/12}, {cp_up_shape_06}, {7*vdd/12}, {cp_up_shape_07},
+ {8*vdd/12}, {cp_up_shape_08}, {9*vdd/12}, {cp_up_shape_09}, {10*vdd/12}, {cp_up_shape_10}, {11*vdd/12}, {cp_up_shape_11},
+ {vdd}, {cp_up_shape_12})
bdn_shape dn_shape 0 v=pwl(v(vc),
+ 0, {cp_dn_shape_00}, {1*vdd/12}, {cp_dn_shape_01}, {2*vdd/12}, {cp_dn_shape_02}, {3*vdd/12}, {cp_dn_shape_03},
+ {4*vdd/12}, {cp_dn_shape_04}, {5*vdd/12}, {cp_dn_shape_05}, {6*vdd/12}, {cp_dn_shape_06}, {7*vdd/12}, {cp_dn_shape_07},
+ {8*vdd/12}, {cp_dn_shape_08}, {9*vdd/12}, {cp_dn_shape_09}, {10*vdd/12}, {cp_dn_shape_10}, {11*vdd/12}, {cp_dn_shape_11},
+ {vdd}, {cp_dn_shape_12})

bpump 0 vc i=(1 - v(held))*(v(source)*v(up_mid)*v(up_shape) - v(sink)*v(dn_mid)*v(dn_shape))
+ + v(held)*(v(level) - v(vc))/{cp_hold_r}
.ends pump
