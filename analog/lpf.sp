.subckt lpf vc vss

* zero resistor
xr1 vc zero vss rppd w=2u l=28.85u ; 3.74 kohm sets the zero at 1.5 MHz / 4.3, 14.4 squares at 2 um

* integrating capacitor
* sized with C2 for 1.5 MHz crossover at 622 MHz/V, 104 uA and N = 24.37 (tt, band 4)
xc1a zero vss cap_cmim w=100.7u l=100.7u ; 15.2 pf, eight give 122 pf
xc1b zero vss cap_cmim w=100.7u l=100.7u
xc1c zero vss cap_cmim w=100.7u l=100.7u
xc1d zero vss cap_cmim w=100.7u l=100.7u
xc1e zero vss cap_cmim w=100.7u l=100.7u
xc1f zero vss cap_cmim w=100.7u l=100.7u
xc1g zero vss cap_cmim w=100.7u l=100.7u
xc1h zero vss cap_cmim w=100.7u l=100.7u

* ripple capacitor
xc2 vc vss cap_cmim w=68.1u l=68.1u ; 6.97 pf, the total over 4.3 squared puts the pole at 1.5 MHz * 4.3

cw_zero zero vss 5f
.ends lpf
