* Pump, dummy and hold. The up and down currents of each code at mid range scale a shape
* measured over vc at the default code, so the pump runs out of headroom at the rails
* as the transistors do. The source that is not switched to vc runs into the dummy node,
* and the servo adds to the down current what its measured curve gives for the dummy's
* distance from vc, through three equal poles. While held, the pump is off and vc is
* pulled to the hold level of the code through that level's resistance.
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
bhold_r hold_r 0 v=(1 - v(h0))*{cp_hold_r} + v(h0)*(1 - v(h1))*{cp_hold_r_low}
+ + v(h1)*v(h0)*{cp_hold_r_high}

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

* servo: added down current over the dummy's distance from its idle level, then three poles
bservo servo 0 v=pwl(max(-6*{cp_servo_step}, min(6*{cp_servo_step}, v(dummy) - v(vc) - {cp_dum_offset})),
+ {-6*cp_servo_step}, {cp_servo_00}, {-5*cp_servo_step}, {cp_servo_01}, {-4*cp_servo_step}, {cp_servo_02},
+ {-3*cp_servo_step}, {cp_servo_03}, {-2*cp_servo_step}, {cp_servo_04}, {-1*cp_servo_step}, {cp_servo_05},
+ 0, {cp_servo_06}, {1*cp_servo_step}, {cp_servo_07}, {2*cp_servo_step}, {cp_servo_08},
+ {3*cp_servo_step}, {cp_servo_09}, {4*cp_servo_step}, {cp_servo_10}, {5*cp_servo_step}, {cp_servo_11},
+ {6*cp_servo_step}, {cp_servo_12})
rlag1 servo lag1 1
clag1 lag1 0 {cp_servo_tau}
rlag2 lag1 lag2 1
clag2 lag2 0 {cp_servo_tau}
rlag3 lag2 lag3 1
clag3 lag3 0 {cp_servo_tau}

* currents, the down source never below zero
bup_current up_current 0 v=v(up_mid)*v(up_shape)
bdn_current dn_current 0 v=max(0, v(dn_mid) + v(lag3))*v(dn_shape)

* dummy node, tied to vc through 1 Mohm while held, when no source reaches it
* 1 Gohm to vc keeps the operating point solvable where the servo's table is flat.
bdummy 0 dummy i=(1 - v(held))*((1 - v(source))*v(up_current) - (1 - v(sink))*v(dn_current))
+ + v(held)*(v(vc) - v(dummy))/1e6
cdummy dummy 0 {cp_dum_c}
rdummy dummy vc 1e9

* output node: the switches' and the hold switches' junctions, and the servo's inputs
cout vc 0 {cp_out_c}

bpump 0 vc i=(1 - v(held))*(v(source)*v(up_current) - v(sink)*v(dn_current))
+ + v(held)*(v(level) - v(vc))/v(hold_r)
.ends pump
