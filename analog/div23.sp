.subckt div23 vdd12 vss ck p mi mo o

* clock phase
xmckp ckb ck vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives eight clocked gates
xmckn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* divide by two or three
xmapa apu xb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two high, matches the three high pull-down
xmapb apu xd vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmapc xa ck apu vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmanc xa ckb an1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmana an1 xb an2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u $ three high stack
xmanb an2 xd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmapq qa xa vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ one local gate
xmanq qa xa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xmapk akp qa vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, loses to the input stage
xmapf xa ckb akp vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmanf xa ck akn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmank akn qa vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

xmbpa bpu qa vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two high pull-up
xmbpc xb ckb bpu vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmbnc xb ck bn1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ two high pull-down
xmbna bn1 qa vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xmbpq o xb vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the next cell's clock
xmbnq o xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmbpk bkp o vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, loses to the input stage
xmbpf xb ck bkp vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmbnf xb ckb bkn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmbnk bkn o vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* end of cycle
xmcpa cpu mi vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two high, matches the three high pull-down
xmcpb cpu o vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmcpc xc ck cpu vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmcnc xc ckb cn1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmcna cn1 mi cn2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u $ three high stack
xmcnb cn2 o vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmcpq mo xc vdd12 vdd12 sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.464p as=0.464p pd=3.78u ps=3.78u $ drives divctl or the cell before
xmcnq mo xc vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmcpk ckp mo vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, loses to the input stage
xmcpf xc ckb ckp vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmcnf xc ck ckn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmcnk ckn mo vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* swallow request
xmdpa dpu mo vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two high, matches the three high pull-down
xmdpb dpu p vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmdpc xd ckb dpu vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmdnc xd ck dn1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmdna dn1 mo dn2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u $ three high stack
xmdnb dn2 p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
xmdpq s xd vdd12 vdd12 sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ feeds only its keeper
xmdnq s xd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xmdpk dkp s vdd12 vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak keeper, loses to the input stage
xmdpf xd ck dkp vdd12 sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmdnf xd ckb dkn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xmdnk dkn s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u

* wire loads
cw_ckb ckb vss 2f
cw_xa xa vss 1f
cw_qa qa vss 1f
cw_xb xb vss 1f
cw_xc xc vss 1f
cw_xd xd vss 1.5f
cw_s s vss 0.5f
.ends
