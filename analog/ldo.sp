.subckt ldo vdd33 vdd12 vss vbg en vdd27 pg

* enable level shifter
xinv enb en vdd12 vss sg13g2_inv_1
xmla n1 n2 vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u ; weak, loses to the nmos at 1.14 v gate drive
xmlb n2 n1 vdd33 vdd33 sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
xmna n1 en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmnb n2 enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* bias from vbg
xmb pb vbg sb vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; follower, no dc load on vbg
xrb sb vss vss rppd w=0.5u l=71u ; 37 kohm, about 10 ua
xmpb pb pb vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmpq nb pb vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua to the npn tails
xqb nb nb vss vss npn13G2 Nx=1
xmpn nn pb vdd33 vdd33 sg13_hv_pmos w=4u l=8u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; 10 ua for the minimum load
xmnn nn nn vss vss sg13_hv_nmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* soft start
* the reference follows vbg through 620 kohm and 1 pf once en is high,
* and it is held at vss while en is low
xrss vbg ref vss rhigh w=0.5u l=184u ; 500 kohm
xcss ref vss cap_cmim w=26u l=26u ; 1 pf
xmref ref n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* feedback divider
xra vdd27 tap vss rppd w=0.5u l=276.5u ; 10 ua string, fb at vbg for 2.7 v
xrb2 tap fb vss rppd w=0.5u l=10.4u ; tap at vbg for 2.58 v
xrc fb vss vss rppd w=0.5u l=230u

* first stage
xqt1 tail1 nb vss vss npn13G2 Nx=1 ; 10 ua tail
xm1a d1a ref tail1 vss sg13_hv_nmos w=20u l=4u ng=2 ad=4p as=4p pd=20.8u ps=20.8u ; large for a low offset
xm1b x fb tail1 vss sg13_hv_nmos w=20u l=4u ng=2 ad=4p as=4p pd=20.8u ps=20.8u
xml1a d1a d1a vdd33 vdd33 sg13_hv_pmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u ; diode loads keep x a fast node
xml1b x x vdd33 vdd33 sg13_hv_pmos w=4u l=4u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* second stage
* the sink copies the other load, so the stage balances at any tail current
xm2 g x vdd33 vdd33 sg13_hv_pmos w=16u l=4u ng=2 ad=3.2p as=3.2p pd=17.6u ps=17.6u ; 4 times the load, 20 ua
xm2r kd d1a vdd33 vdd33 sg13_hv_pmos w=16u l=4u ng=2 ad=3.2p as=3.2p pd=17.6u ps=17.6u
xmkd kd kd vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xmk g kd vss vss sg13_hv_nmos w=8u l=4u ng=1 ad=3.2p as=3.2p pd=16.8u ps=16.8u
xmoff g n2 vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u ; holds the pass device off while en is low

* pass device
xmp vdd27 g vdd33 vdd33 sg13_hv_pmos w=1200u l=0.45u ng=120 ad=240p as=240p pd=1248u ps=1248u ; 1000u already carries 39 ma at 0.35 v drop at ss

* compensation and output capacitance
xcc vdd27 gz cap_cmim w=78u l=78u ; 9 pf miller across the pass device
xrz gz g vss rppd w=1u l=16u ; 4.2 kohm, keeps the no-load margin above 50 degrees
xcout1 vdd27 vss cap_cmim w=258u l=258u ; 100 pf
xcout2 vdd27 vss cap_cmim w=258u l=258u ; 100 pf

* minimum load
xmbl vdd27 nn vss vss sg13_hv_nmos w=40u l=4u ng=4 ad=8p as=8p pd=41.6u ps=41.6u ; 100 ua keeps the output pole away from the crossover at no load

* power good comparator
xqt2 tail2 nb vss vss npn13G2 Nx=1 ; 10 ua tail
xmca co tap tail2 vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmcb dc vbg tail2 vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
xmcla dc dc vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmclb co dc vdd33 vdd33 sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xmip good co vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmin good co vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u ; weak, so co low near 0.5 v reads as low

* power good to the core supply
xmpd pgn good vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
xmpu pgn vss vdd12 vdd12 sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.044p as=0.044p pd=0.88u ps=0.88u ; few ua pull-up
xinvpg pg pgn vdd12 vss sg13g2_inv_1

* wire loads
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_enb enb vss 1f
cw_pb pb vss 3f
cw_sb sb vss 1f
cw_nb nb vss 2f
cw_nn nn vss 3f
cw_ref ref vss 2f
cw_tap tap vss 2f
cw_fb fb vss 2f
cw_tail1 tail1 vss 1f
cw_d1a d1a vss 1f
cw_kd kd vss 2f
cw_x x vss 2f
cw_g g vss 20f
cw_gz gz vss 5f
cw_tail2 tail2 vss 1f
cw_co co vss 1f
cw_dc dc vss 1f
cw_good good vss 1f
cw_pgn pgn vss 1f
.ends ldo
