* Tri-state detector. up rises pfd_up_delay after ref and dn pfd_dn_delay after fb
* (crossing to crossing). Once both are up, up stays up for pfd_up_reset and dn for
* pfd_dn_reset after the later of the two rose, as the transistor detector's pulses do
* when the other input leads. en low holds both clear.
.subckt pfd ref_d fb_d en_d up dn up_d dn_d
ahigh high pfd_high
.model pfd_high d_pullup
aup high ref_d null clear up_d up_n pfd_up_flop
adn high fb_d null clear dn_d dn_n pfd_dn_flop
aboth [up_d dn_d] both pfd_reset
aoff en_d off pfd_inv
aclear [both off] clear pfd_or

* ref_d comes 2 ps after the ref crossing, fb_d 10 ps before the fdiv crossing, and the
* outputs cross 11 ps after their flops switch
.model pfd_up_flop d_dff clk_delay={pfd_up_delay - 13p} reset_delay=1p rise_delay=1p
+ fall_delay={1p + pfd_up_reset - min(pfd_up_reset, pfd_dn_reset)} ic=0
.model pfd_dn_flop d_dff clk_delay={pfd_dn_delay - 1p} reset_delay=1p rise_delay=1p
+ fall_delay={1p + pfd_dn_reset - min(pfd_up_reset, pfd_dn_reset)} ic=0
.model pfd_reset d_and rise_delay={min(pfd_up_reset, pfd_dn_reset) - 3p} fall_delay=1p
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
.model pfd_or d_or rise_delay=1p fall_delay=1p

aout [up_d dn_d] [up dn] pfd_drive
.model pfd_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends pfd
