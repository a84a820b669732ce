.subckt cp vdd12 vss up upb dn dnb ib icp1 icp0 hold1 hold0 vc

* bias input, 1.25 ua a finger
xmb0 ib ib vss vss sg13_lv_nmos w=17.5u l=2u ng=8 ad=3.17p as=3.17p pd=24.8u ps=24.8u ; 10 ua, fingers 10 % wide to offset the output conductance of the code mirror
xmbp vbp ib vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=2.9p as=2.9p pd=22.9u ps=22.9u ; 10 ua to the pmos bias
xmbc vcp ib vss vss sg13_lv_nmos w=16u l=2u ng=8 ad=2.9p as=2.9p pd=22.9u ps=22.9u ; 10 ua to the pmos cascode bias
xmpb vbp vbp vdd12 vdd12 sg13_lv_pmos w=6u l=1u ng=2 ad=1.74p as=1.74p pd=13.2u ps=13.2u ; pmos bias diode near 0.6 v
xmvcp vcp vcp vdd12 vdd12 sg13_lv_pmos w=1.2u l=0.5u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u ; weak diode, sets 0.15 v across the pmos sources
xmcn vcn vbp vdd12 vdd12 sg13_lv_pmos w=6u l=1u ng=2 ad=1.74p as=1.74p pd=13.2u ps=13.2u ; 10 ua to the nmos cascode bias
xmvcn vcn vcn vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak diode, sets 0.15 v across the nmos sources

* current code, half the pump current
xmbase sum ib vss vss sg13_lv_nmos w=60u l=2u ng=30 ad=9.28p as=9.28p pd=73.3u ps=73.3u ; 37.5 ua base
xmsa sa ib vss vss sg13_lv_nmos w=20u l=2u ng=10 ad=3.48p as=3.48p pd=27.5u ps=27.5u ; 12.5 ua for codes 01 10 11
xmsb sb ib vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=1.74p as=1.74p pd=13.7u ps=13.7u ; 6.25 ua for codes 10 11
xmsc sc ib vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=1.74p as=1.74p pd=13.7u ps=13.7u ; 6.25 ua for code 11
xmwa sum icp1 sa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; switch, small drop at 12.5 ua
xmwa0 sum icp0 sa vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; with xmwa, on for any code but 00
xmwb sum icp1 sb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; as xmwa
xmwc sum icp1 swc vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; in series with xmwc0, on for code 11 only
xmwc0 swc icp0 sc vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmwh pin free sum vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; stops the pump while held

* pmos master, low-voltage cascode
xmpm pm1 pin vdd12 vdd12 sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.25p as=7.25p pd=52.9u ps=52.9u ; half of the up source, long for matching
xmpmc pin vcp pm1 vdd12 sg13_lv_pmos w=20u l=0.13u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; half of the up cascode
xmpx px1 pin vdd12 vdd12 sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.25p as=7.25p pd=52.9u ps=52.9u ; copy to the nmos master
xmpxc nin vcp px1 vdd12 sg13_lv_pmos w=20u l=0.13u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; as xmpmc

* nmos master, low-voltage cascode
xmnm nm1 nin vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; half of the down source, long for matching
xmnmc nin vcn nm1 vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; half of the down cascode

* up source and steering
xmp1 pu1 pin vdd12 vdd12 sg13_lv_pmos w=80u l=0.5u ng=16 ad=13p as=13p pd=95.2u ps=95.2u ; 125 ua at 0.15 v saturation, long for 3 % up to down sigma
xmp2 su vcp pu1 vdd12 sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.25p as=7.25p pd=52.9u ps=52.9u ; cascode, short for headroom
xmp3 vc upb su vdd12 sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u ; under 50 mv at 125 ua
xmp4 vdum up su vdd12 sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u ; dummy, equal to xmp3

* down source and steering
xmn1 nd1 nin vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.25p as=7.25p pd=52.9u ps=52.9u ; 125 ua at 0.15 v saturation, long for 3 % up to down sigma
xmn2 sd vcn nd1 vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; cascode, short for headroom
xmn3 vc dn sd vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; under 50 mv at 125 ua
xmn4 vdum dnb sd vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; dummy, equal to xmn3

* dummy servo, complementary input
* Nothing drives the dummy node but the two sources. The transconductor adds
* its output to the down master, so the down current settles where it equals
* the up current with the dummy at vc, at every vc and in every sample, and
* no dummy offset is left to share charge at the switching. The nmos pair
* covers the top of the range and the pmos pair the bottom. Both pair currents
* that must leave nin are summed in one nmos mirror, because nin sits too low
* for the nmos pair's own drain.
xmatn tn ib vss vss sg13_lv_nmos w=80u l=2u ng=40 ad=12.2p as=12.2p pd=96.2u ps=96.2u ; 50 ua tail
xma1 na vc tn vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u
xma2 nb vdum tn vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; pair to xma1
xma5 na na vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; under 0.55 v so the pair stays saturated at the top
xma6 pa na vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; mirror of xma5 into the sink
xma9 nb nb vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; as xma5
xma10 nin nb vdd12 vdd12 sg13_lv_pmos w=10u l=1u ng=2 ad=2.9p as=2.9p pd=21.2u ps=21.2u ; sources the dummy side into nin
xmatp tp vbp vdd12 vdd12 sg13_lv_pmos w=30u l=1u ng=10 ad=5.22p as=5.22p pd=39.5u ps=39.5u ; 50 ua tail
xma3 nin vc tp tp sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; own well, lower threshold near the top
xma4 pa vdum tp tp sg13_lv_pmos w=20u l=0.5u ng=4 ad=4.35p as=4.35p pd=31.7u ps=31.7u ; pair to xma3
xma7 pa pa vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; sink diode, low enough for xma4 at the bottom
xma8 nin pa vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u ; takes the vc side out of nin
xcdum vdum vss cap_cmim w=52u l=52u ; 4 pf, puts the servo's unity gain well below the master's pole

* hold decode
* The low tap needs only its nmos switch and the high tap only its pmos, so
* sell and selhb are the only selects they take.
xmh1p h1n hold1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmh1n h1n hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmh0p h0n hold0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmh0n h0n hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmfp1 fr1 hold1 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; free = nor(hold1, hold0)
xmfp2 free hold0 fr1 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmfn1 free hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmfn2 free hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmhp held free vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmhn held free vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmlp1 sl1 hold1 vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; sell = nor(hold1, h0n)
xmlp2 sell h0n sl1 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmln1 sell hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmln2 sell h0n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmmp1 sm1 h1n vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; selm = nor(h1n, hold0)
xmmp2 selm hold0 sm1 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmmn1 selm h1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmmn2 selm hold0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmbp1 selmb hold1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; selmb = nand(hold1, h0n)
xmbp2 selmb h0n vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmbn1 selmb hold1 sb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmbn2 sb1 h0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmhp1 selhb hold1 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; selhb = nand(hold1, hold0)
xmhp2 selhb hold0 vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmhn1 selhb hold1 sh1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmhn2 sh1 hold0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* hold levels, 7 5 5 7 divider, on only while held
* The string draws 2 ma while held, so the filter current through it moves vc
* by a few mv only. C1 charges through R1 with a 456 ns time constant, and
* its current flows through the tap's source resistance, which sets the hold
* error 1 us after a code is set. The band search holds vc for a few microseconds.
xmden dtop free vdd12 vdd12 sg13_lv_pmos w=200u l=0.13u ng=40 ad=31.8p as=31.8p pd=232u ps=232u ; about 12 ohm, taken off the top segment
xrh dtop taph vss rppd w=12u l=7.6u ; 7 units less the enable switch
xrm2 taph tapm vss rppd w=12u l=5.7u ; 5 units, 125 ohm
xrm1 tapm tapl vss rppd w=12u l=5.7u ; 5 units
xrl tapl vss vss rppd w=12u l=8.1u ; 7 units, 175 ohm, 12 um wide for 2 ma

* hold switches
* The taps reach vc through one series switch, and while the pump runs the
* node between is held at the dummy level. The series switch then sees no
* voltage, so no tap leakage reaches the filter at ff and 125 c. The pmos
* bodies sit on that node, which takes the body effect off the middle level
* where both switch types are weakest (ss and -40 c).
xmsn vc held hnode vss sg13_lv_nmos w=96u l=0.13u ng=24 ad=15.1p as=15.1p pd=112u ps=112u ; series switch
xmsp vc free hnode hnode sg13_lv_pmos w=192u l=0.13u ng=48 ad=29.5p as=29.5p pd=216u ps=216u ; twice xmsn, pmos half as strong
xmbn hnode free vdum vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; carries only tap leakage
xmbp hnode held vdum vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; as xmbn
xmtln hnode sell tapl vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.8p as=5.8p pd=42.9u ps=42.9u ; about 50 ohm against the filter
xmtmn hnode selm tapm vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=10.4p as=10.4p pd=77.2u ps=77.2u ; under 500 ohm for the whole middle path at ss and -40 c
xmtmp hnode selmb tapm hnode sg13_lv_pmos w=128u l=0.13u ng=32 ad=19.7p as=19.7p pd=145u ps=145u ; twice xmtmn
xmthp hnode selhb taph hnode sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.4p as=10.4p pd=77.2u ps=77.2u ; as xmtln for the top

* wire loads
cw_pin pin vss 5f
cw_nin nin vss 5f
cw_pm1 pm1 vss 2f
cw_px1 px1 vss 2f
cw_nm1 nm1 vss 2f
cw_pu1 pu1 vss 3f
cw_su su vss 3f
cw_nd1 nd1 vss 3f
cw_sd sd vss 3f
cw_vdum vdum vss 5f
cw_na na vss 1f
cw_pa pa vss 1f
cw_nb nb vss 1f
cw_tn tn vss 1f
cw_tp tp vss 1f
cw_vbp vbp vss 3f
cw_vcp vcp vss 3f
cw_vcn vcn vss 3f
cw_sum sum vss 3f
cw_sa sa vss 1f
cw_sb sb vss 1f
cw_sc sc vss 1f
cw_swc swc vss 1f
cw_free free vss 2f
cw_h1n h1n vss 1f
cw_h0n h0n vss 1f
cw_sell sell vss 1f
cw_selm selm vss 1f
cw_selmb selmb vss 1f
cw_selhb selhb vss 1f
cw_dtop dtop vss 2f
cw_taph taph vss 2f
cw_tapm tapm vss 2f
cw_tapl tapl vss 2f
cw_held held vss 2f
cw_hnode hnode vss 5f
.ends cp
