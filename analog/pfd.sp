.subckt pfd vdd12 vss ref fb en up upb dn dnb

* state flip-flops
xffu qu qub ref vdd12 rstb vdd12 vss sg13g2_dfrbp_1
xffd qd qdb fb vdd12 rstb vdd12 vss sg13g2_dfrbp_1

* reset with delay
* The delay gate keeps both pump halves on for about 300 ps at ff and 600 ps
* at ss, past the 150 ps that closes the dead zone. A longer reset would add
* more of the up and down mismatch.
xrn rn qu qd vdd12 vss sg13g2_nand2_1
xrd rd rn vdd12 vss sg13g2_dlygate4sd1_1
xrst rstb rd en vdd12 vss sg13g2_and2_1

* switch drivers
* Each pair is a cross-coupled latch, nor for the pmos up switches and nand
* for the nmos down switches, so the pump branch turns on before the dummy
* branch turns off and its cascode node never floats. up works from q_n and
* down from q, each through one inverter, so both pulses see the same delay
* from clock to start and from reset to end. Drive 2 gates keep the edges at
* the switch gates short.
xupi qux qub vdd12 vss sg13g2_inv_1
xupl up qub upb vdd12 vss sg13g2_nor2_2
xupbl upb qux up vdd12 vss sg13g2_nor2_2
xdni qdx qd vdd12 vss sg13g2_inv_1
xdnl dn qdx dnb vdd12 vss sg13g2_nand2_2
xdnbl dnb qd dn vdd12 vss sg13g2_nand2_2

cw_qu qu vss 2f
cw_qub qub vss 2f
cw_qd qd vss 2f
cw_qdb qdb vss 2f
cw_rn rn vss 1f
cw_rd rd vss 1f
cw_rstb rstb vss 3f
cw_qux qux vss 1f
cw_qdx qdx vss 1f
.ends pfd
