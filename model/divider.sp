* Gate-level copy of the two 2/3 cells and divctl, clocked by the oscillator's
* prescaler output. The fdiv and wclk flops carry fitted delays (div_*_delay, from
* pout crossing to output crossing); the rest keep short fixed ones.
.subckt divider pout n3 n2 n1 n0 step watch fdiv fdiv_d wclk_d
asense [pout] [ck] divider_sense
.model divider_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* first 2/3 cell on pout
xfirst ck n2 mod1 mo first cell23
* second 2/3 cell on the first cell's output, its mi tied high
ahigh high divider_high
.model divider_high d_pullup
xsecond first n3 high mod1 second cell23

* cycle boundary and fdiv, high for two pout cycles
abound mo ck null null bound bound_n divider_flop
atail bound ck null null tail tail_n divider_flop
awide [bound tail] wide divider_or
afdiv wide ck null null fdiv_d fdiv_n divider_fdiv_flop

* phase steps: k loads with fdiv and counts down to zero
adec1 [c1 c0] dec1 divider_and
ac0n c0 c0_n divider_inv
adec0 [c1 c0_n] dec0 divider_and
anext1 [dec1 n1 bound] [next1] divider_mux
anext0 [dec0 n0 bound] [next0] divider_mux
ac1 next1 ck null null c1 c1_n divider_flop
ac0 next0 ck null null c0 c0_nq divider_flop
abusy [c1 c0] busy divider_or
astep busy ck null null step_d step_n divider_step_flop

* watchdog clock, pout/2
awclk wclk_n ck null null wclk_d wclk_n divider_wclk_flop

* the oscillator resolves the next pout edge finely when it launches fdiv or moves step
amoves [busy step_d] moves divider_xor
awatch [bound moves] watch_d divider_or
aout [fdiv_d watch_d] [fdiv watch] divider_drive
.model divider_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* step ramps over 40 ps, which the oscillator resolves in steps of 10 ps
astep_out [step_d] [step] divider_step_drive
.model divider_step_drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

.model divider_flop d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0
.model divider_fdiv_flop d_dff clk_delay={div_fdiv_delay - 12p} set_delay=30p reset_delay=30p
+ rise_delay=1p fall_delay=1p ic=0
* The stepped cycle is stretched from 26 ps after its pout edge, not after divctl's own
* step delay: only the stretch's sum reaches fdiv, and a window that starts late would
* take in a different vc at each end. The window closes a quarter later after the next
* edge, because the prescaler runs at a fifth of the oscillator in between.
.model divider_step_flop d_dff clk_delay=5p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=7.5p ic=0
.model divider_wclk_flop d_dff clk_delay={div_wclk_delay - 2p} set_delay=30p reset_delay=30p
+ rise_delay=1p fall_delay=1p ic=0
.model divider_or d_or rise_delay=15p fall_delay=15p
.model divider_xor d_xor rise_delay=15p fall_delay=15p
.model divider_and d_and rise_delay=15p fall_delay=15p
.model divider_inv d_inverter rise_delay=10p fall_delay=10p
* a 2:1 mux as a lookup table over {a b select}, the first input the lsb
.model divider_mux d_genlut rise_delay=[15p] fall_delay=[15p] table_values="01010011"
.ends divider

* Vaucher 2/3 cell as four latches: a and c pass while ck is low, b and d while it
* is high. The cell swallows one ck cycle when p is set and mi marks the end of
* the chain's cycle.
.subckt cell23 ck p mi mo o
ackn ck ckn cell_inv
aon o on cell_inv
ada [on xd] da cell_and
ala da ckn null null qa qa_n cell_latch
alb qa ck null null o o_n cell_latch
adc [mi o] dc cell_and
alc dc ckn null null mo mo_n cell_latch
add [mo p] dd cell_nand
ald dd ck null null xd xd_n cell_latch_high
.model cell_inv d_inverter rise_delay=10p fall_delay=10p
.model cell_and d_and rise_delay=15p fall_delay=15p
.model cell_nand d_nand rise_delay=15p fall_delay=15p
.model cell_latch d_dlatch data_delay=25p enable_delay=25p set_delay=25p reset_delay=25p
+ rise_delay=1p fall_delay=1p ic=0
.model cell_latch_high d_dlatch data_delay=25p enable_delay=25p set_delay=25p reset_delay=25p
+ rise_delay=1p fall_delay=1p ic=1
.ends cell23
