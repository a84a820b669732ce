* Pump, dummy and hold. The up and down currents of each code at mid range scale a shape
* measured over vc at the default code, so the pump runs out of headroom at the rails
* as the transistors do. The source that is not switched to vc runs into the dummy node,
* and the servo adds to the down current what its measured curves give for the dummy's
* distance from vc at the present vc, through three equal poles. While held, the pump is
* off and vc is pulled to the hold level of the code through that level's resistance.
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

* servo: added down current over the dummy's distance from its idle level, on a table for
* each of five vc from 4 vdd/12 to 8 vdd/12, linear between them and held beyond, then
* three poles
bexcursion excursion 0 v=max(-6*{cp_servo_step}, min(6*{cp_servo_step}, v(dummy) - v(vc) - {cp_dum_offset}))
bservo_vc servo_vc 0 v=min(max(v(vc), {4*vdd/12}), {8*vdd/12})
bweight4 weight4 0 v=pwl(v(servo_vc), {4*vdd/12}, 1, {5*vdd/12}, 0, {6*vdd/12}, 0, {7*vdd/12}, 0, {8*vdd/12}, 0)
bweight5 weight5 0 v=pwl(v(servo_vc), {4*vdd/12}, 0, {5*vdd/12}, 1, {6*vdd/12}, 0, {7*vdd/12}, 0, {8*vdd/12}, 0)
bweight6 weight6 0 v=pwl(v(servo_vc), {4*vdd/12}, 0, {5*vdd/12}, 0, {6*vdd/12}, 1, {7*vdd/12}, 0, {8*vdd/12}, 0)
bweight7 weight7 0 v=pwl(v(servo_vc), {4*vdd/12}, 0, {5*vdd/12}, 0, {6*vdd/12}, 0, {7*vdd/12}, 1, {8*vdd/12}, 0)
bweight8 weight8 0 v=pwl(v(servo_vc), {4*vdd/12}, 0, {5*vdd/12}, 0, {6*vdd/12}, 0, {7*vdd/12}, 0, {8*vdd/12}, 1)
bservo4 servo4 0 v=pwl(v(excursion), {-6*cp_servo_step}, {cp_servo_v04_00},
+ {-5*cp_servo_step}, {cp_servo_v04_01}, {-4*cp_servo_step}, {cp_servo_v04_02},
+ {-3*cp_servo_step}, {cp_servo_v04_03}, {-2*cp_servo_step}, {cp_servo_v04_04},
+ {-1*cp_servo_step}, {cp_servo_v04_05}, 0, {cp_servo_v04_06}, {1*cp_servo_step}, {cp_servo_v04_07},
+ {2*cp_servo_step}, {cp_servo_v04_08}, {3*cp_servo_step}, {cp_servo_v04_09},
+ {4*cp_servo_step}, {cp_servo_v04_10}, {5*cp_servo_step}, {cp_servo_v04_11},
+ {6*cp_servo_step}, {cp_servo_v04_12})
bservo5 servo5 0 v=pwl(v(excursion), {-6*cp_servo_step}, {cp_servo_v05_00},
+ {-5*cp_servo_step}, {cp_servo_v05_01}, {-4*cp_servo_step}, {cp_servo_v05_02},
+ {-3*cp_servo_step}, {cp_servo_v05_03}, {-2*cp_servo_step}, {cp_servo_v05_04},
+ {-1*cp_servo_step}, {cp_servo_v05_05}, 0, {cp_servo_v05_06}, {1*cp_servo_step}, {cp_servo_v05_07},
+ {2*cp_servo_step}, {cp_servo_v05_08}, {3*cp_servo_step}, {cp_servo_v05_09},
+ {4*cp_servo_step}, {cp_servo_v05_10}, {5*cp_servo_step}, {cp_servo_v05_11},
+ {6*cp_servo_step}, {cp_servo_v05_12})
bservo6 servo6 0 v=pwl(v(excursion), {-6*cp_servo_step}, {cp_servo_v06_00},
+ {-5*cp_servo_step}, {cp_servo_v06_01}, {-4*cp_servo_step}, {cp_servo_v06_02},
+ {-3*cp_servo_step}, {cp_servo_v06_03}, {-2*cp_servo_step}, {cp_servo_v06_04},
+ {-1*cp_servo_step}, {cp_servo_v06_05}, 0, {cp_servo_v06_06}, {1*cp_servo_step}, {cp_servo_v06_07},
+ {2*cp_servo_step}, {cp_servo_v06_08}, {3*cp_servo_step}, {cp_servo_v06_09},
+ {4*cp_servo_step}, {cp_servo_v06_10}, {5*cp_servo_step}, {cp_servo_v06_11},
+ {6*cp_servo_step}, {cp_servo_v06_12})
bservo7 servo7 0 v=pwl(v(excursion), {-6*cp_servo_step}, {cp_servo_v07_00},
+ {-5*cp_servo_step}, {cp_servo_v07_01}, {-4*cp_servo_step}, {cp_servo_v07_02},
+ {-3*cp_servo_step}, {cp_servo_v07_03}, {-2*cp_servo_step}, {cp_servo_v07_04},
+ {-1*cp_servo_step}, {cp_servo_v07_05}, 0, {cp_servo_v07_06}, {1*cp_servo_step}, {cp_servo_v07_07},
+ {2*cp_servo_step}, {cp_servo_v07_08}, {3*cp_servo_step}, {cp_servo_v07_09},
+ {4*cp_servo_step}, {cp_servo_v07_10}, {5*cp_servo_step}, {cp_servo_v07_11},
+ {6*cp_servo_step}, {cp_servo_v07_12})
bservo8 servo8 0 v=pwl(v(excursion), {-6*cp_servo_step}, {cp_servo_v08_00},
+ {-5*cp_servo_step}, {cp_servo_v08_01}, {-4*cp_servo_step}, {cp_servo_v08_02},
+ {-3*cp_servo_step}, {cp_servo_v08_03}, {-2*cp_servo_step}, {cp_servo_v08_04},
+ {-1*cp_servo_step}, {cp_servo_v08_05}, 0, {cp_servo_v08_06}, {1*cp_servo_step}, {cp_servo_v08_07},
+ {2*cp_servo_step}, {cp_servo_v08_08}, {3*cp_servo_step}, {cp_servo_v08_09},
+ {4*cp_servo_step}, {cp_servo_v08_10}, {5*cp_servo_step}, {cp_servo_v08_11},
+ {6*cp_servo_step}, {cp_servo_v08_12})
bservo servo 0 v=v(weight4)*v(servo4) + v(weight5)*v(servo5) + v(weight6)*v(servo6) + v(weight7)*v(servo7) + v(weight8)*v(servo8)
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
