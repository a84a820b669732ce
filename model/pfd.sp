* Tri-state detector. up rises pfd_up_delay after ref and dn pfd_dn_delay after fb
* (crossing to crossing). Both flops clear once both are set, ref's flop setting
* pfd_set_skew later than fb's would; after the fb edge that ends a cycle led by ref,
* up falls pfd_up_end and dn pfd_dn_end later. en low holds both clear.
.subckt pfd ref_d fb_d en_d up dn up_d dn_d
.param set_fb = {0.5 * min(pfd_dn_delay, pfd_up_delay - pfd_set_skew)}
.param set_ref = {set_fb + pfd_set_skew}
ahigh high pfd_high
.model pfd_high d_pullup
aup high ref_d null clear up_q up_n pfd_up_flop
adn high fb_d null clear dn_q dn_n pfd_dn_flop
aboth [up_q dn_q] both pfd_and
aoff en_d off pfd_inv
aclear [both off] clear pfd_or
aup_out up_q up_d pfd_up_buffer
adn_out dn_q dn_d pfd_dn_buffer

* ref_d comes 2 ps after the ref crossing and fb_d 10 ps before the fdiv crossing; the
* flops clear 3 ps after the later one sets, and the outputs cross 11 ps after they switch
.model pfd_up_flop d_dff clk_delay={set_ref - 2p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_dn_flop d_dff clk_delay={set_fb + 10p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_up_buffer d_buffer rise_delay={pfd_up_delay - set_ref - 11p} fall_delay={pfd_up_end - set_fb - 14p}
.model pfd_dn_buffer d_buffer rise_delay={pfd_dn_delay - set_fb - 11p} fall_delay={pfd_dn_end - set_fb - 14p}
.model pfd_and d_and rise_delay=1p fall_delay=1p
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
.model pfd_or d_or rise_delay=1p fall_delay=1p

aout [up_d dn_d] [up dn] pfd_drive
.model pfd_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends pfd
