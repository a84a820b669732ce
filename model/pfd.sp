* Tri-state detector. Each flop sets on its clock edge after the fitted delay, and
* both clear pfd_reset_delay after the second one has set, so that the overlap of up
* and dn equals the transistor detector's. en low holds both clear.
.subckt pfd ref_d fb_d en_d up dn up_d dn_d
ahigh high pfd_high
.model pfd_high d_pullup
aup high ref_d null clear up_d up_n pfd_up_flop
adn high fb_d null clear dn_d dn_n pfd_dn_flop
aboth [up_d dn_d] both pfd_reset
aoff en_d off pfd_inv
aclear [both off] clear pfd_or
.model pfd_up_flop d_dff clk_delay={pfd_up_delay - 2p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_dn_flop d_dff clk_delay={pfd_dn_delay - 2p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_reset d_and rise_delay={pfd_reset_delay - 3p} fall_delay=1p
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
.model pfd_or d_or rise_delay=1p fall_delay=1p

aout [up_d dn_d] [up dn] pfd_drive
.model pfd_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends pfd
