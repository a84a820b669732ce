.subckt vco_bhv vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on
+ f0=1.55e9 fstep=125e6 kvco=500e6 vc0=0.35 idd=8m
nosc vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on osc_table
.model osc_table vco_table f0={f0} fstep={fstep} kvco={kvco} vc0={vc0} vdd12={vdd}
+ vcm=1.5 swing=0.3 steps=50 idd={idd}
.ends vco_bhv

.subckt vco_buf_bhv vdd27 vdd12 vss ip in out
cip ip vss 20f
cin in vss 20f
bdrive drive vss v=v(vdd12, vss)*0.5*(1 + tanh((v(ip) - v(in))/0.03))
rdrive drive out 150

* supply draw
i27 vdd27 vss 1m
i12 vdd12 vss 3m
.ends vco_buf_bhv

.subckt prescaler_bhv vdd27 vdd12 vss ip in step ib pout
cip ip vss 30f
cin in vss 30f
rib ib vss 70k
i27 vdd27 vss 12m

asense [%vd(ip in) %vd(step vss)] [clk stepd] pre_sense
.model pre_sense adc_bridge in_low=1m in_high=1m rise_delay=2p fall_delay=2p

* states a b e: 100 110 010 000, and 001 inserted after 000 while step is high
astepb stepd stepb pre_inv
abinv b bb pre_inv
aor [a e stepb] hold pre_or
anext [bb hold] na pre_and
anor [a b e] idle pre_nor
aextra [idle stepd] ne pre_and
affa na clk null null a ab pre_ff
affb a clk null null b bq pre_ff
affe ne clk null null e eq pre_ff
.model pre_inv d_inverter rise_delay=3p fall_delay=3p
.model pre_or d_or rise_delay=4p fall_delay=4p
.model pre_and d_and rise_delay=4p fall_delay=4p
.model pre_nor d_nor rise_delay=4p fall_delay=4p
.model pre_ff d_dff clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p

aout [a] [pout] pre_drive
.model pre_drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends prescaler_bhv

.subckt divider_bhv vdd12 vss pout n4 n3 n2 n1 n0 step fdiv wclk
i12 vdd12 vss 1m
asense [%vd(pout vss) %vd(n3 vss) %vd(n2 vss) %vd(n1 vss) %vd(n0 vss)] [ck m3 m2 m1 m0] div_sense
.model div_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

* cycle of 4+P pout periods, P and k loaded when the count reaches 3+P. n4 is 1 for
* every modulus from 16 to 31, so it is not read. A lookup table lists its output for
* the inputs read as a binary number, the first input being the lsb.
aterm [c0 c1 c2 p0 p1] [term] div_term
.model div_term d_genlut rise_delay=[5p] fall_delay=[5p] table_values="00010000000010000000010000000010"
amux3 [term m3 p1] [np1] div_mux
amux2 [term m2 p0] [np0] div_mux
amux1 [term m1 k1] [nk1] div_mux
amux0 [term m0 k0] [nk0] div_mux
.model div_mux d_genlut rise_delay=[5p] fall_delay=[5p] table_values="00011011"
acount [term c0 c1 c2] [nc0 nc1 nc2] div_count
.model div_count d_genlut rise_delay=[5p] fall_delay=[5p]
+ table_values="100010001000100000101000001010000000001010101000"

* step high in the first k periods, fdiv high in the first two
aouts [nc0 nc1 nc2 nk0 nk1] [nstep nfdiv] div_outs
.model div_outs d_genlut rise_delay=[5p] fall_delay=[5p]
+ table_values="0000000010000000110000001110000011000000110000001100000011000000"

* the count starts at 3 so the first pout edge loads n
affc0 nc0 ck null null c0 c0b div_ff1
affc1 nc1 ck null null c1 c1b div_ff1
affc2 nc2 ck null null c2 c2b div_ff0
affp1 np1 ck null null p1 p1b div_ff0
affp0 np0 ck null null p0 p0b div_ff0
affk1 nk1 ck null null k1 k1b div_ff0
affk0 nk0 ck null null k0 k0b div_ff0
affs nstep ck null null s sb div_ff0
afff nfdiv ck null null f fb div_ff0
affw wb ck null null w wb div_ff0
.model div_ff0 d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=0
.model div_ff1 d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=1

aout [s f w] [step fdiv wclk] div_drive
.model div_drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.ends divider_bhv

.subckt pfd_bhv vdd12 vss ref fb en up upb dn dnb
i12 vdd12 vss 100u
asense [%vd(ref vss) %vd(fb vss) %vd(en vss)] [refd fbd end] pfd_sense
.model pfd_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

ahigh high pfd_high
.model pfd_high d_pullup
affu high refd null clear upq upqb pfd_ff
affd high fbd null clear dnq dnqb pfd_ff
.model pfd_ff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=5p fall_delay=5p

* reset path delay sets the 150 ps overlap of up and dn
aboth [upq dnq] both pfd_delay
.model pfd_delay d_and rise_delay=150p fall_delay=10p
aenb end disable pfd_inv
.model pfd_inv d_inverter rise_delay=5p fall_delay=5p
aclear [both disable] clear pfd_or
.model pfd_or d_or rise_delay=5p fall_delay=5p

aout [upq upqb dnq dnqb] [up upb dn dnb] pfd_drive
.model pfd_drive dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends pfd_bhv

.subckt cp_bhv vdd12 vss up upb dn dnb ib icp1 icp0 hold1 hold0 vc
rib ib vss 70k
i12 vdd12 vss 150u
cout vc vss 50f

* control levels
bc1 c1 vss v=0.5*(1 + tanh((v(icp1, vss) - v(vdd12, vss)/2)/0.02))
bc0 c0 vss v=0.5*(1 + tanh((v(icp0, vss) - v(vdd12, vss)/2)/0.02))
bh1 h1 vss v=0.5*(1 + tanh((v(hold1, vss) - v(vdd12, vss)/2)/0.02))
bh0 h0 vss v=0.5*(1 + tanh((v(hold0, vss) - v(vdd12, vss)/2)/0.02))
bup pu vss v=0.5*(1 + tanh((v(up) - v(upb))/0.1))
bdn pd vss v=0.5*(1 + tanh((v(dn) - v(dnb))/0.1))

* 75, 100, 112 and 125 uA
bicp icp vss v=75u + 25u*v(c0) + 37u*v(c1) - 12u*v(c0)*v(c1)
bheld held vss v=1 - (1 - v(h1))*(1 - v(h0))
blevel level vss v=v(h0)*(1 - v(h1))*0.35 + v(h1)*(1 - v(h0))*v(vdd12, vss)/2
+ + v(h1)*v(h0)*(v(vdd12, vss) - 0.35)

* pump with soft compliance at both rails, hold through 1 kOhm
bpump vss vc i=(1 - v(held))*v(icp)*(v(pu)*tanh(max(v(vdd12, vc), 0)/0.1) - v(pd)*tanh(max(v(vc, vss), 0)/0.1))
+ + v(held)*1m*(v(level) - v(vc, vss))
.ends cp_bhv

.subckt ldo_bhv vdd33 vdd12 vss vbg en vdd27 pg
iquiet vdd33 vss 250u
eset target vss vol='min(2.7*v(vbg, vss)/1.2*0.5*(1 + tanh((v(en, vss) - v(vdd12, vss)/2)/0.02)), v(vdd33, vss) - 0.2)'
vsense target pass 0
rout pass vdd27 0.3
cout vdd27 vss 200p
* pass current drawn from vdd33
fpass vdd33 vss vsense 1
bgood pg vss v=v(vdd12, vss)*0.5*(1 + tanh((v(vdd27, vss) - 2.55)/0.01))
.ends ldo_bhv

.subckt bandgap_bhv vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre
iquiet vdd33 vss 100u
bcore core vss v=1.2*0.5*(1 + tanh((v(vdd33, vss) - 2.2)/0.1))
rout core vbg 1k
bdac vdd33 ib_dac i=10u*tanh(max(v(vdd33, ib_dac), 0)/0.2)
bv2i vdd33 ib_v2i i=10u*tanh(max(v(vdd33, ib_v2i), 0)/0.2)
bcp vdd33 ib_cp i=10u*tanh(max(v(vdd33, ib_cp), 0)/0.2)
bpre vdd33 ib_pre i=10u*tanh(max(v(vdd33, ib_pre), 0)/0.2)
.ends bandgap_bhv
