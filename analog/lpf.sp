.subckt lpf vc vss

* zero resistor
xr1 vc zero vss rppd w=2u l=37.7u ; 4.9 kohm, 19 squares at 2 um

* integrating capacitor
xc1a zero vss cap_cmim w=88.5u l=88.5u ; 11.8 pf, eight give 94 pf
xc1b zero vss cap_cmim w=88.5u l=88.5u
xc1c zero vss cap_cmim w=88.5u l=88.5u
xc1d zero vss cap_cmim w=88.5u l=88.5u
xc1e zero vss cap_cmim w=88.5u l=88.5u
xc1f zero vss cap_cmim w=88.5u l=88.5u
xc1g zero vss cap_cmim w=88.5u l=88.5u
xc1h zero vss cap_cmim w=88.5u l=88.5u

* ripple capacitor
xc2 vc vss cap_cmim w=60u l=60u ; 5.4 pf

cw_zero zero vss 5f
.ends lpf
