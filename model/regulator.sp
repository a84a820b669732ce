* Regulator start: vdd27 rises ldo_delay after en, ramps to ldo_vout in ldo_ramp, and
* pg is raised once it passes ldo_pg_level.
.subckt regulator en_d vdd27 pg_d
astart en_d started regulator_delay
.model regulator_delay d_buffer rise_delay={ldo_delay} fall_delay=1n
aramp [started] [target] regulator_ramp
.model regulator_ramp dac_bridge out_low=0 out_high={ldo_vout} t_rise={ldo_ramp} t_fall={ldo_ramp}
evdd27 vdd27 0 target 0 1
apg [vdd27] [pg_d] regulator_good
.model regulator_good adc_bridge in_low={ldo_pg_level} in_high={ldo_pg_level} rise_delay=1n fall_delay=1n
.ends regulator
