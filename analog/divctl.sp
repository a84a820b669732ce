.subckt divctl vdd12 vss ck mo n4 n3 n2 n1 n0 step fdiv wclk

* cycle boundary
xbound bound bound_n ck mo vdd12 vdd12 vss sg13g2_dfrbp_1
xtail tail tail_n ck bound vdd12 vdd12 vss sg13g2_dfrbp_1
xwide wide bound tail vdd12 vss sg13g2_or2_1

* divided output, high for two pout cycles
xfdiv fdiv fdiv_n ck wide vdd12 vdd12 vss sg13g2_dfrbp_2

* phase step counter
* k is loaded on the pout edge that launches fdiv, one cycle after the 2/3 cells took p, so the
* load select has a whole cycle at 1.125 GHz. n must hold until fdiv has risen.
xdec1 dec1 c1 c0 vdd12 vss sg13g2_and2_1
xdec0 dec0 c1 c0_n vdd12 vss sg13g2_and2_1
xload1 next1 dec1 n1 bound vdd12 vss sg13g2_mux2_1
xload0 next0 dec0 n0 bound vdd12 vss sg13g2_mux2_1
xcount1 c1 c1_n ck next1 vdd12 vdd12 vss sg13g2_dfrbp_1
xcount0 c0 c0_n ck next0 vdd12 vdd12 vss sg13g2_dfrbp_1
xbusy busy c1 c0 vdd12 vss sg13g2_or2_1
xstep step step_n ck busy vdd12 vdd12 vss sg13g2_dfrbp_2

* watchdog clock
xhalf wclk wclk_n ck wclk_n vdd12 vdd12 vss sg13g2_dfrbp_1

* wire loads
cw_bound bound vss 2f
cw_tail tail vss 1f
cw_wide wide vss 1f
cw_dec1 dec1 vss 1f
cw_dec0 dec0 vss 1f
cw_next1 next1 vss 1f
cw_next0 next0 vss 1f
cw_c1 c1 vss 2f
cw_c0 c0 vss 2f
cw_c0_n c0_n vss 1f
cw_busy busy vss 1f
cw_wclk_n wclk_n vss 1f
.ends
