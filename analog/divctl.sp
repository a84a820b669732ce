.subckt divctl vdd12 vss ck mo n4 n3 n2 n1 n0 step fdiv wclk

* Every flip-flop is a c2mos master and slave without reset, and each master
* computes the next state itself. The masters are transparent while ck is low
* and the slaves while it is high, so each stage samples on the rising pout
* edge. Weak keepers hold both latch nodes while their stage is shut, so the
* operating point has no floating node whatever level pout rests at.

* clock phase
xmckp ckb ck vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.3p as=1.3p pd=10.7u ps=10.7u ; drives fourteen clocked gates
xmckn ckb ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.87p as=0.87p pd=7.16u ps=7.16u

* cycle boundary, bound = mo one cycle late
xmbm1 bm1 mo vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xmbm2 bm ck bm1 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xmbm3 bm ckb bm2 vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmbm4 bm2 mo vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xmbs1 bs1 bm vdd12 vdd12 sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.974p as=0.974p pd=7.88u ps=7.88u
xmbs2 bound ckb bs1 vdd12 sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.974p as=0.974p pd=7.88u ps=7.88u
xmbs3 bound ck bs2 vss sg13_lv_nmos w=1.68u l=0.13u ng=2 ad=0.487p as=0.487p pd=4.52u ps=4.52u
xmbs4 bs2 bm vss vss sg13_lv_nmos w=1.68u l=0.13u ng=2 ad=0.487p as=0.487p pd=4.52u ps=4.52u
xmbip bound_n bound vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmbin bound_n bound vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmbmkip bm_k bm vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmbmkin bm_k bm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmbmkp bm bm_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u ; weak, loses to the clocked stage
xmbmkn bm bm_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmbskp bound bound_n vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmbskn bound bound_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* tail = bound one cycle late
xmtm1 tm1 bound vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmtm2 tm ck tm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmtm3 tm ckb tm2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmtm4 tm2 bound vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmts1 ts1 tm vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmts2 tail ckb ts1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmts3 tail ck ts2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmts4 ts2 tm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmtip tail_n tail vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmtin tail_n tail vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmtmkip tm_k tm vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmtmkin tm_k tm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmtmkp tm tm_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmtmkn tm tm_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmtskp tail tail_n vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmtskn tail tail_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* divided output, high for two pout cycles
* the master is a clocked nand of bound_n and tail_n, so fdiv = bound or tail
xmfm1 fm bound_n fm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfm2 fm tail_n fm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfm3 fm1 ck vdd12 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmfm4 fm ckb fm2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfm5 fm2 bound_n fm3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfm6 fm3 tail_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfs1 fs1 fm vdd12 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmfs2 fdiv_n ckb fs1 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmfs3 fdiv_n ck fs2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfs4 fs2 fm vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmfop fdiv fdiv_n vdd12 vdd12 sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.974p as=0.974p pd=7.88u ps=7.88u ; drives the detector and the logic
xmfon fdiv fdiv_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.429p as=0.429p pd=3.54u ps=3.54u
xmfmkip fm_k fm vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmfmkin fm_k fm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmfmkp fm fm_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmfmkn fm fm_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmfskp fdiv_n fdiv vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmfskn fdiv_n fdiv vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* phase step counter
* k is loaded on the pout edge that launches fdiv, one cycle after the 2/3 cells took p, so the
* load select has a whole cycle at 1.125 GHz. n must hold until fdiv has risen. Each master is a
* clocked and-or-invert of the load mux and the down count 3, 2, 1, 0:
* c1 = bound ? n1 : c1 and c0, c0 = bound ? n0 : c1 and not c0.
xm1m1 a1 bound vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m2 a1 n1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m3 a2 bound_n a1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m4 a2 c1 a1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m5 a2 c0 a1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m6 m1 ck a2 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1m7 m1 ckb a3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u ; four high
xm1m8 a3 bound a4 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1m9 a4 n1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1m10 a3 bound_n a5 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1m11 a5 c1 a6 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1m12 a6 c0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1s1 s11 m1 vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xm1s2 c1 ckb s11 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xm1s3 c1 ck s12 vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1s4 s12 m1 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm1ip c1_n c1 vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm1in c1_n c1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xm1mkip m1_k m1 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm1mkin m1_k m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm1mkp m1 m1_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm1mkn m1 m1_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm1skp c1 c1_n vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm1skn c1 c1_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

xm0m1 b1 bound vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u ; as the c1 master
xm0m2 b1 n0 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0m3 b2 bound_n b1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0m4 b2 c1 b1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0m5 b2 c0_n b1 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0m6 m0 ck b2 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0m7 m0 ckb b3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0m8 b3 bound b4 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0m9 b4 n0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0m10 b3 bound_n b5 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0m11 b5 c1 b6 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0m12 b6 c0_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0s1 s01 m0 vdd12 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xm0s2 c0 ckb s01 vdd12 sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.65p as=0.65p pd=5.64u ps=5.64u
xm0s3 c0 ck s02 vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0s4 s02 m0 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
xm0ip c0_n c0 vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xm0in c0_n c0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xm0mkip m0_k m0 vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xm0mkin m0_k m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm0mkp m0 m0_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm0mkn m0 m0_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm0skp c0 c0_n vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xm0skn c0 c0_n vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* step while the count is not zero
* the master is a clocked nand of c1_n and c0_n, so step = c1 or c0
xmsm1 sm c1_n sm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmsm2 sm c0_n sm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmsm3 sm1 ck vdd12 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmsm4 sm ckb sm2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmsm5 sm2 c1_n sm3 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmsm6 sm3 c0_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmss1 ss1 sm vdd12 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmss2 step_n ckb ss1 vdd12 sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.487p as=0.487p pd=3.94u ps=3.94u
xmss3 step_n ck ss2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmss4 ss2 sm vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmsop step step_n vdd12 vdd12 sg13_lv_pmos w=3.36u l=0.13u ng=2 ad=0.974p as=0.974p pd=7.88u ps=7.88u ; drives the prescaler's step input
xmson step step_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.429p as=0.429p pd=3.54u ps=3.54u
xmsmkip sm_k sm vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmsmkin sm_k sm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmsmkp sm sm_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmsmkn sm sm_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmsskp step_n step vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmsskn step_n step vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* watchdog clock, pout divided by two
xmwm1 wm1 wclk vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmwm2 wm ck wm1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmwm3 wm ckb wm2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmwm4 wm2 wclk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmws1 ws1 wm vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmws2 wclk_n ckb ws1 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmws3 wclk_n ck ws2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmws4 ws2 wm vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmwop wclk wclk_n vdd12 vdd12 sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.244p as=0.244p pd=2.26u ps=2.26u
xmwon wclk wclk_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.122p as=0.122p pd=1.42u ps=1.42u
xmwmkip wm_k wm vdd12 vdd12 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmwmkin wm_k wm vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmwmkp wm wm_k vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmwmkn wm wm_k vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmwskp wclk_n wclk vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmwskn wclk_n wclk vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* wire loads
cw_ckb ckb vss 4f
cw_bm bm vss 1f
cw_bound bound vss 3f
cw_bound_n bound_n vss 2f
cw_tm tm vss 1f
cw_tail tail vss 1f
cw_tail_n tail_n vss 1f
cw_fm fm vss 1f
cw_fdiv_n fdiv_n vss 1f
cw_m1 m1 vss 1f
cw_m0 m0 vss 1f
cw_c1 c1 vss 2f
cw_c0 c0 vss 2f
cw_c1_n c1_n vss 1f
cw_c0_n c0_n vss 1f
cw_sm sm vss 1f
cw_step_n step_n vss 1f
cw_wm wm vss 1f
cw_wclk_n wclk_n vss 1f
.ends
