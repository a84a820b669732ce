.subckt lpf vc vss

* zero resistor
xr1 vc zero vss rppd w=2u l=20.15u ; 2.62 kohm puts the zero at 1.5 MHz / 4.3 with C1

* integrating capacitor
* C1 and C2 give 1.5 MHz crossover at 899 MHz/V, 103 uA and N = 24.37 (tt, band 7, vc 0.66 V).
* The gain is proportional to the frequency, so the crossover holds over the words.
xc1a zero vss cap_cmim w=98.25u l=98.25u ; 14.5 pf, twelve give 174 pf
xc1b zero vss cap_cmim w=98.25u l=98.25u
xc1c zero vss cap_cmim w=98.25u l=98.25u
xc1d zero vss cap_cmim w=98.25u l=98.25u
xc1e zero vss cap_cmim w=98.25u l=98.25u
xc1f zero vss cap_cmim w=98.25u l=98.25u
xc1g zero vss cap_cmim w=98.25u l=98.25u
xc1h zero vss cap_cmim w=98.25u l=98.25u
xc1i zero vss cap_cmim w=98.25u l=98.25u
xc1j zero vss cap_cmim w=98.25u l=98.25u
xc1k zero vss cap_cmim w=98.25u l=98.25u
xc1l zero vss cap_cmim w=98.25u l=98.25u

* ripple capacitor
xc2 vc vss cap_cmim w=81.4u l=81.4u ; 9.95 pf, the total over 4.3 squared puts the pole at 1.5 MHz * 4.3

cw_zero zero vss 5f
.ends lpf
