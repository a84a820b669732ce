.subckt vco_buf vdd27 vdd12 vss ip in out

* tail bias
xrb vdd27 nb vss rppd w=1u l=36u ; 9.4 kohm, about 0.2 ma
xqb nb nb vss vss npn13G2 Nx=1

* npn preamplifier
* the shared resistor drops both collectors to about 1.6 v, so no npn sees more than 1.4 v
xqt t nb vss vss npn13G2 Nx=4 ; 0.8 ma tail
xqa kn ip t vss npn13G2 Nx=2
xqb2 kp in t vss npn13G2 Nx=2
xrcm vdd27 k vss rppd w=2u l=7.25u ; 940 ohm common drop
xrla k kn vss rppd w=2u l=6.1u ; 800 ohm, 0.6 v swing
xrlb k kp vss rppd w=2u l=6.1u

* ac coupling to the core supply
xcp kp gp cap_cmim w=6.5u l=6.5u ; 63 ff, four times the inverter gate
xcn kn gn cap_cmim w=6.5u l=6.5u

* self-biased inverters
* wide for their load because at ss and -40 c they sit near threshold at the trip point
xm1pn ap gp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.36p as=0.36p pd=3.08u ps=3.08u
xm1pp ap gp vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.725p as=0.725p pd=5.58u ps=5.58u
xr1p ap gp vss rhigh w=0.5u l=9.2u ; 25 kohm, settles the bias within a few ns
xm1nn an gn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.36p as=0.36p pd=3.08u ps=3.08u
xm1np an gn vdd12 vdd12 sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.725p as=0.725p pd=5.58u ps=5.58u
xr1n an gn vss rhigh w=0.5u l=9.2u

* second stage
xm2pn bp ap vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xm2pp bp ap vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=3 ad=0.87p as=0.87p pd=6.87u ps=6.87u
xm2nn bn an vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xm2np bn an vdd12 vdd12 sg13_lv_pmos w=6u l=0.13u ng=3 ad=0.87p as=0.87p pd=6.87u ps=6.87u

* weak cross-coupling
xmxpn bn bp vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u ; a quarter of the stage, keeps the phases complementary
xmxpp bn bp vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xmxnn bp bn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u
xmxnp bp bn vdd12 vdd12 sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u

* output driver
xm3n c bp vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=0.87p as=0.87p pd=6.87u ps=6.87u
xm3p c bp vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=1.74p pd=13.74u ps=13.74u
xm4n out c vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=1.74p as=1.74p pd=13.74u ps=13.74u ; 20 to 40 ps edges into 100 ff
xm4p out c vdd12 vdd12 sg13_lv_pmos w=27u l=0.13u ng=12 ad=3.915p as=3.915p pd=30.48u ps=30.48u ; a little over twice the nmos, centres the duty cycle

* dummy load on the unused phase
xmdn d bn vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=0.87p as=0.87p pd=6.87u ps=6.87u
xmdp d bn vdd12 vdd12 sg13_lv_pmos w=12u l=0.13u ng=6 ad=1.74p as=1.74p pd=13.74u ps=13.74u

* wire loads
cw_nb nb vss 2f
cw_t t vss 2f
cw_k k vss 2f
cw_kp kp vss 3f
cw_kn kn vss 3f
cw_gp gp vss 1f
cw_gn gn vss 1f
cw_ap ap vss 1f
cw_an an vss 1f
cw_bp bp vss 2f
cw_bn bn vss 2f
cw_c c vss 2f
cw_d d vss 2f
cw_out out vss 3f
.ends vco_buf
