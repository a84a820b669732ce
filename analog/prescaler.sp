.subckt prescaler vdd27 vdd12 vss ip in step ib pout

* bias
* ib is mirrored up to about 180 uA in the reference npn, and every tail copies its current density
* (about 90 uA an emitter, 0.17 V across the rppd) from the base line
xmb_in ib ib vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ twice minimum length for matching
xmb_mul mirror ib vss vss sg13_hv_nmos w=20u l=1u ng=10 ad=4p as=4p pd=24u ps=24u $ twenty times ib
xmb_pd mirror mirror vdd27 vdd27 sg13_hv_pmos w=10u l=1u ng=5 ad=2p as=2p pd=14u ps=14u
xmb_po bias mirror vdd27 vdd27 sg13_hv_pmos w=10u l=1u ng=5 ad=2p as=2p pd=14u ps=14u
xqb_ref bias bias bias_e vss npn13G2 Nx=2 $ two emitters, the density every tail copies
xrb_ref bias_e vss vss rppd w=1u l=3.8u $ 1 kohm
xcb_bias bias vss cap_cmim w=10u l=10u $ holds the base line against tail kickback

* first divide by two, clocked by the ring
* every latch has one load 1 % long, so that no latch rests at its balanced point at power-up
xqlm_t lm_s bias lm_e vss npn13G2 Nx=5 $ 0.43 mA and 0.22 V swing, toggles at 4.5 GHz
xrlm_e lm_e vss vss rppd w=2.5u l=3.8u
xqlm_ct lm_d in lm_s vss npn13G2 Nx=1
xqlm_ch lm_h ip lm_s vss npn13G2 Nx=2 $ twice the track device, so both latches hold while the ring's slow edges pass through balance
xqlm_dp pre_n half_n lm_d vss npn13G2 Nx=1
xqlm_dn pre_p half_p lm_d vss npn13G2 Nx=1
xqlm_hp pre_n pre_p lm_h vss npn13G2 Nx=1
xqlm_hn pre_p pre_n lm_h vss npn13G2 Nx=1
xrlm_p vdd27 pre_p vss rsil w=0.5u l=40.4u
xrlm_n vdd27 pre_n vss rsil w=0.5u l=40u
xqls_t ls_s bias ls_e vss npn13G2 Nx=5
xrls_e ls_e vss vss rppd w=2.5u l=3.8u
xqls_ct ls_d ip ls_s vss npn13G2 Nx=1
xqls_ch ls_h in ls_s vss npn13G2 Nx=2 $ as in the master
xqls_dp half_n pre_p ls_d vss npn13G2 Nx=1
xqls_dn half_p pre_n ls_d vss npn13G2 Nx=1
xqls_hp half_n half_p ls_h vss npn13G2 Nx=1
xqls_hn half_p half_n ls_h vss npn13G2 Nx=1
xrls_p vdd27 half_p vss rsil w=0.5u l=40.4u
xrls_n vdd27 half_n vss rsil w=0.5u l=40u

xqfh_p vdd27 half_p half_lo_p vss npn13G2 Nx=1 $ 6.6 kohm, 0.27 mA, drives four clock pairs
xqfh_n vdd27 half_n half_lo_n vss npn13G2 Nx=1
xrfh_p half_lo_p vss vss rppd w=0.5u l=12.5u
xrfh_n half_lo_n vss vss rppd w=0.5u l=12.5u

* second divide by two, four phases
* master output is qb, slave output is i
xqqm_t qm_s bias qm_e vss npn13G2 Nx=3 $ 0.26 mA at half rate
xrqm_e qm_e vss vss rppd w=1.5u l=3.8u
xqqm_ct qm_d half_lo_n qm_s vss npn13G2 Nx=1
xqqm_ch qm_h half_lo_p qm_s vss npn13G2 Nx=1
xqqm_dp qb_n i_n qm_d vss npn13G2 Nx=1
xqqm_dn qb_p i_p qm_d vss npn13G2 Nx=1
xqqm_hp qb_n qb_p qm_h vss npn13G2 Nx=1
xqqm_hn qb_p qb_n qm_h vss npn13G2 Nx=1
xrqm_p vdd27 qb_p vss rsil w=0.5u l=67.67u
xrqm_n vdd27 qb_n vss rsil w=0.5u l=67u
xqqs_t qs_s bias qs_e vss npn13G2 Nx=3
xrqs_e qs_e vss vss rppd w=1.5u l=3.8u
xqqs_ct qs_d half_lo_p qs_s vss npn13G2 Nx=1
xqqs_ch qs_h half_lo_n qs_s vss npn13G2 Nx=1
xqqs_dp i_n qb_p qs_d vss npn13G2 Nx=1
xqqs_dn i_p qb_n qs_d vss npn13G2 Nx=1
xqqs_hp i_n i_p qs_h vss npn13G2 Nx=1
xqqs_hn i_p i_n qs_h vss npn13G2 Nx=1
xrqs_p vdd27 i_p vss rsil w=0.5u l=67.67u
xrqs_n vdd27 i_n vss rsil w=0.5u l=67u

* phase select, johnson code a b
* a moves only while half is low and b only while it is high, so the old and new phase are equal
xqsa_t sa_s bias sa_e vss npn13G2 Nx=3
xrsa_e sa_e vss vss rppd w=1.5u l=3.8u
xqsa_ct sa_d half_lo_n sa_s vss npn13G2 Nx=1
xqsa_ch sa_h half_lo_p sa_s vss npn13G2 Nx=1
xqsa_dp sel_a_n next_a_p sa_d vss npn13G2 Nx=1
xqsa_dn sel_a_p next_a_n sa_d vss npn13G2 Nx=1
xqsa_hp sel_a_n sel_a_p sa_h vss npn13G2 Nx=1
xqsa_hn sel_a_p sel_a_n sa_h vss npn13G2 Nx=1
xrsa_p vdd27 sel_a_p vss rsil w=0.5u l=67.67u
xrsa_n vdd27 sel_a_n vss rsil w=0.5u l=67u
xqsb_t sb_s bias sb_e vss npn13G2 Nx=3
xrsb_e sb_e vss vss rppd w=1.5u l=3.8u
xqsb_ct sb_d half_lo_p sb_s vss npn13G2 Nx=1
xqsb_ch sb_h half_lo_n sb_s vss npn13G2 Nx=1
xqsb_dp sel_b_n next_b_p sb_d vss npn13G2 Nx=1
xqsb_dn sel_b_p next_b_n sb_d vss npn13G2 Nx=1
xqsb_hp sel_b_n sel_b_p sb_h vss npn13G2 Nx=1
xqsb_hn sel_b_p sel_b_n sb_h vss npn13G2 Nx=1
xrsb_p vdd27 sel_b_p vss rsil w=0.5u l=67.67u
xrsb_n vdd27 sel_b_n vss rsil w=0.5u l=67u
xqfa_p vdd27 sel_a_p sel_a_lo_p vss npn13G2 Nx=1 $ 17.6 kohm, 0.1 mA into the summing resistors
xqfa_n vdd27 sel_a_n sel_a_lo_n vss npn13G2 Nx=1
xrfa_p sel_a_lo_p vss vss rppd w=0.5u l=33u
xrfa_n sel_a_lo_n vss vss rppd w=0.5u l=33u
xqfb_p vdd27 sel_b_p sel_b_lo_p vss npn13G2 Nx=1
xqfb_n vdd27 sel_b_n sel_b_lo_n vss npn13G2 Nx=1
xrfb_p sel_b_lo_p vss vss rppd w=0.5u l=33u
xrfb_n sel_b_lo_n vss vss rppd w=0.5u l=33u

* one-hot select levels, the mean of two codes
* 10 kohm with the select base sets about 30 ps, so the select moves after the new phase has risen
xrpick_i_a sel_a_lo_n pick_i vss rppd w=0.5u l=19u
xrpick_i_b sel_b_lo_n pick_i vss rppd w=0.5u l=19u
xrpick_q_a sel_a_lo_p pick_q vss rppd w=0.5u l=19u
xrpick_q_b sel_b_lo_n pick_q vss rppd w=0.5u l=19u
xrpick_ib_a sel_a_lo_p pick_ib vss rppd w=0.5u l=19u
xrpick_ib_b sel_b_lo_p pick_ib vss rppd w=0.5u l=19u
xrpick_qb_a sel_a_lo_n pick_qb vss rppd w=0.5u l=19u
xrpick_qb_b sel_b_lo_p pick_qb vss rppd w=0.5u l=19u

* phase mux
xqmx_t mux_s bias mx_e vss npn13G2 Nx=4 $ 0.35 mA, drives one follower pair
xrmx_e mx_e vss vss rppd w=2u l=3.8u
xqmx_si mux_i pick_i mux_s vss npn13G2 Nx=1
xqmx_sq mux_q pick_q mux_s vss npn13G2 Nx=1
xqmx_sib mux_ib pick_ib mux_s vss npn13G2 Nx=1
xqmx_sqb mux_qb pick_qb mux_s vss npn13G2 Nx=1
xqmx_ip mux_n i_p mux_i vss npn13G2 Nx=1
xqmx_in mux_p i_n mux_i vss npn13G2 Nx=1
xqmx_qp mux_n qb_n mux_q vss npn13G2 Nx=1
xqmx_qn mux_p qb_p mux_q vss npn13G2 Nx=1
xqmx_ibp mux_n i_n mux_ib vss npn13G2 Nx=1
xqmx_ibn mux_p i_p mux_ib vss npn13G2 Nx=1
xqmx_qbp mux_n qb_p mux_qb vss npn13G2 Nx=1
xqmx_qbn mux_p qb_n mux_qb vss npn13G2 Nx=1
xrmx_p vdd27 mux_p vss rsil w=0.5u l=50u
xrmx_n vdd27 mux_n vss rsil w=0.5u l=50u
xqfm_p vdd27 mux_p mux_lo_p vss npn13G2 Nx=1 $ 11 kohm, 0.16 mA and the 0.16 mA of the shift
xqfm_n vdd27 mux_n mux_lo_n vss npn13G2 Nx=1
xrfm_p mux_lo_p vss vss rppd w=0.5u l=21u
xrfm_n mux_lo_n vss vss rppd w=0.5u l=21u

* step into cml
* Drawn, the step arrived a cycle late at ss and 3.1 GHz, so the buffers are x4 and the pair
* runs at twice the current into half the load.
xstep_buf step_buf step vdd12 vss sg13g2_buf_4
xstep_inv step_inv step_buf vdd12 vss sg13g2_inv_4
xmst_p req_n step_buf req_s vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.6p as=1.6p pd=17.6u ps=17.6u
xmst_n req_p step_inv req_s vss sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.6p as=1.6p pd=17.6u ps=17.6u
* a resistor tail, because an npn tail would saturate under the 1.2 V gates
xrrq_s req_s vss vss rppd w=0.5u l=4.75u $ 2.5 kohm, about 200 uA
xrrq_p vdd27 req_p vss rppd w=0.5u l=2.65u $ 1.4 kohm, 0.28 V swing
xrrq_n vdd27 req_n vss rppd w=0.5u l=2.65u

* clock gate for the target code
* step is held while the mux output is high, so the gate only opens on a whole cycle
xqst_t st_s bias st_e vss npn13G2 Nx=2 $ 0.17 mA, slow paths
xrst_e st_e vss vss rppd w=1u l=3.8u
xqst_ct st_d mux_lo_n st_s vss npn13G2 Nx=1
xqst_ch st_h mux_lo_p st_s vss npn13G2 Nx=1
xqst_dp held_n req_p st_d vss npn13G2 Nx=1
xqst_dn held_p req_n st_d vss npn13G2 Nx=1
xqst_hp held_n held_p st_h vss npn13G2 Nx=1
xqst_hn held_p held_n st_h vss npn13G2 Nx=1
xrst_p vdd27 held_p vss rsil w=0.5u l=101u
xrst_n vdd27 held_n vss rsil w=0.5u l=100u
xqfs_p vdd27 held_p held_lo_p vss npn13G2 Nx=1
xqfs_n vdd27 held_n held_lo_n vss npn13G2 Nx=1
xrfs_p held_lo_p vss vss rppd w=0.5u l=33u
xrfs_n held_lo_n vss vss rppd w=0.5u l=33u
xqag_t and_s bias ag_e vss npn13G2 Nx=3
xrag_e ag_e vss vss rppd w=1.5u l=3.8u
xqag_bp and_x held_lo_p and_s vss npn13G2 Nx=1
xqag_bn and_y held_lo_n and_s vss npn13G2 Nx=1
xqag_bc gate_p and_b and_y vss npn13G2 Nx=1 $ cascode, so the lower device never sees the full drop
* the cascode base hangs from vdd27 by a resistor, because a base on the rail starts the dc solution at 2.7 V vbe
xrag_b vdd27 and_b vss rppd w=0.5u l=2u
xqag_tp gate_n mux_p and_x vss npn13G2 Nx=1
xqag_tn gate_p mux_n and_x vss npn13G2 Nx=1
xrag_p vdd27 gate_p vss rsil w=0.5u l=67u
xrag_n vdd27 gate_n vss rsil w=0.5u l=67u
xqfg_p vdd27 gate_p gate_lo_p vss npn13G2 Nx=1 $ 8.8 kohm, 0.2 mA, drives four clock pairs
xqfg_n vdd27 gate_n gate_lo_n vss npn13G2 Nx=1
xrfg_p gate_lo_p vss vss rppd w=0.5u l=16.7u
xrfg_n gate_lo_n vss vss rppd w=0.5u l=16.7u

* target code, advanced once for each gated edge
xqtam_t tam_s bias tam_e vss npn13G2 Nx=2
xrtam_e tam_e vss vss rppd w=1u l=3.8u
xqtam_ct tam_d gate_lo_n tam_s vss npn13G2 Nx=1
xqtam_ch tam_h gate_lo_p tam_s vss npn13G2 Nx=1
xqtam_dp pend_a_n next_b_n tam_d vss npn13G2 Nx=1
xqtam_dn pend_a_p next_b_p tam_d vss npn13G2 Nx=1
xqtam_hp pend_a_n pend_a_p tam_h vss npn13G2 Nx=1
xqtam_hn pend_a_p pend_a_n tam_h vss npn13G2 Nx=1
xrtam_p vdd27 pend_a_p vss rsil w=0.5u l=101u
xrtam_n vdd27 pend_a_n vss rsil w=0.5u l=100u
xqtas_t tas_s bias tas_e vss npn13G2 Nx=2
xrtas_e tas_e vss vss rppd w=1u l=3.8u
xqtas_ct tas_d gate_lo_p tas_s vss npn13G2 Nx=1
xqtas_ch tas_h gate_lo_n tas_s vss npn13G2 Nx=1
xqtas_dp next_a_n pend_a_p tas_d vss npn13G2 Nx=1
xqtas_dn next_a_p pend_a_n tas_d vss npn13G2 Nx=1
xqtas_hp next_a_n next_a_p tas_h vss npn13G2 Nx=1
xqtas_hn next_a_p next_a_n tas_h vss npn13G2 Nx=1
xrtas_p vdd27 next_a_p vss rsil w=0.5u l=101u
xrtas_n vdd27 next_a_n vss rsil w=0.5u l=100u
xqtbm_t tbm_s bias tbm_e vss npn13G2 Nx=2
xrtbm_e tbm_e vss vss rppd w=1u l=3.8u
xqtbm_ct tbm_d gate_lo_n tbm_s vss npn13G2 Nx=1
xqtbm_ch tbm_h gate_lo_p tbm_s vss npn13G2 Nx=1
xqtbm_dp pend_b_n next_a_p tbm_d vss npn13G2 Nx=1
xqtbm_dn pend_b_p next_a_n tbm_d vss npn13G2 Nx=1
xqtbm_hp pend_b_n pend_b_p tbm_h vss npn13G2 Nx=1
xqtbm_hn pend_b_p pend_b_n tbm_h vss npn13G2 Nx=1
xrtbm_p vdd27 pend_b_p vss rsil w=0.5u l=101u
xrtbm_n vdd27 pend_b_n vss rsil w=0.5u l=100u
xqtbs_t tbs_s bias tbs_e vss npn13G2 Nx=2
xrtbs_e tbs_e vss vss rppd w=1u l=3.8u
xqtbs_ct tbs_d gate_lo_p tbs_s vss npn13G2 Nx=1
xqtbs_ch tbs_h gate_lo_n tbs_s vss npn13G2 Nx=1
xqtbs_dp next_b_n pend_b_p tbs_d vss npn13G2 Nx=1
xqtbs_dn next_b_p pend_b_n tbs_d vss npn13G2 Nx=1
xqtbs_hp next_b_n next_b_p tbs_h vss npn13G2 Nx=1
xqtbs_hn next_b_p next_b_n tbs_h vss npn13G2 Nx=1
xrtbs_p vdd27 next_b_p vss rsil w=0.5u l=101u
xrtbs_n vdd27 next_b_n vss rsil w=0.5u l=100u

* cml to cmos
* the mux followers also feed a resistive shift to about 0.9 V for the lv pair
xqsp_t cv_gp bias sp_e vss npn13G2 Nx=2
xrsp_e sp_e vss vss rppd w=1u l=3.8u
xqsn_t cv_gn bias sn_e vss npn13G2 Nx=2
xrsn_e sn_e vss vss rppd w=1u l=3.8u
xrcv_sp mux_lo_p cv_gp vss rppd w=0.5u l=10.5u $ 5.6 kohm, 0.9 V shift
xrcv_sn mux_lo_n cv_gn vss rppd w=0.5u l=10.5u
xmcv_p cv_out cv_gp cv_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmcv_n cv_mirror cv_gn cv_s vss sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.64p as=0.64p pd=4.98u ps=4.98u $ the offset rests pout low while the cml side is balanced
* a resistor tail, because the sources sit about 0.5 V over vss
xrcv_s cv_s vss vss rppd w=0.5u l=4.2u $ 2.2 kohm, about 0.2 mA from vdd12
xmcv_d cv_mirror cv_mirror vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=0.58p pd=8.58u ps=8.58u
xmcv_o cv_out cv_mirror vdd12 vdd12 sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=0.58p pd=8.58u ps=8.58u
xcv_1 cv_one cv_out vdd12 vss sg13g2_inv_1
xcv_2 cv_two cv_one vdd12 vss sg13g2_inv_1
xcv_3 pout cv_two vdd12 vss sg13g2_inv_4 $ drives divctl and the first 2/3 cell

* wire loads
cw_mirror mirror vss 2f
cw_bias bias vss 10f
cw_bias_e bias_e vss 1f
cw_lm_s lm_s vss 1f
cw_lm_d lm_d vss 1f
cw_lm_h lm_h vss 1f
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
cw_ls_s ls_s vss 1f
cw_ls_d ls_d vss 1f
cw_ls_h ls_h vss 1f
cw_half_p half_p vss 3f
cw_half_n half_n vss 3f
cw_half_lo_p half_lo_p vss 3f
cw_half_lo_n half_lo_n vss 3f
cw_qm_s qm_s vss 1f
cw_qm_d qm_d vss 1f
cw_qm_h qm_h vss 1f
cw_qb_p qb_p vss 3f
cw_qb_n qb_n vss 3f
cw_qs_s qs_s vss 1f
cw_qs_d qs_d vss 1f
cw_qs_h qs_h vss 1f
cw_i_p i_p vss 3f
cw_i_n i_n vss 3f
cw_sa_s sa_s vss 1f
cw_sa_d sa_d vss 1f
cw_sa_h sa_h vss 1f
cw_sel_a_p sel_a_p vss 3f
cw_sel_a_n sel_a_n vss 3f
cw_sb_s sb_s vss 1f
cw_sb_d sb_d vss 1f
cw_sb_h sb_h vss 1f
cw_sel_b_p sel_b_p vss 3f
cw_sel_b_n sel_b_n vss 3f
cw_sel_a_lo_p sel_a_lo_p vss 3f
cw_sel_a_lo_n sel_a_lo_n vss 3f
cw_sel_b_lo_p sel_b_lo_p vss 3f
cw_sel_b_lo_n sel_b_lo_n vss 3f
cw_pick_i pick_i vss 2f
cw_pick_q pick_q vss 2f
cw_pick_ib pick_ib vss 2f
cw_pick_qb pick_qb vss 2f
cw_mux_s mux_s vss 1f
cw_mux_i mux_i vss 1f
cw_mux_q mux_q vss 1f
cw_mux_ib mux_ib vss 1f
cw_mux_qb mux_qb vss 1f
cw_mux_p mux_p vss 4f
cw_mux_n mux_n vss 4f
cw_mux_lo_p mux_lo_p vss 3f
cw_mux_lo_n mux_lo_n vss 3f
cw_step_buf step_buf vss 1f
cw_step_inv step_inv vss 1f
cw_req_s req_s vss 1f
cw_req_p req_p vss 2f
cw_req_n req_n vss 2f
cw_st_s st_s vss 1f
cw_st_d st_d vss 1f
cw_st_h st_h vss 1f
cw_held_p held_p vss 3f
cw_held_n held_n vss 3f
cw_held_lo_p held_lo_p vss 3f
cw_held_lo_n held_lo_n vss 3f
cw_and_s and_s vss 1f
cw_and_x and_x vss 1f
cw_and_y and_y vss 1f
cw_gate_p gate_p vss 2f
cw_gate_n gate_n vss 2f
cw_gate_lo_p gate_lo_p vss 3f
cw_gate_lo_n gate_lo_n vss 3f
cw_tam_s tam_s vss 1f
cw_tam_d tam_d vss 1f
cw_tam_h tam_h vss 1f
cw_pend_a_p pend_a_p vss 3f
cw_pend_a_n pend_a_n vss 3f
cw_tas_s tas_s vss 1f
cw_tas_d tas_d vss 1f
cw_tas_h tas_h vss 1f
cw_next_a_p next_a_p vss 3f
cw_next_a_n next_a_n vss 3f
cw_tbm_s tbm_s vss 1f
cw_tbm_d tbm_d vss 1f
cw_tbm_h tbm_h vss 1f
cw_pend_b_p pend_b_p vss 3f
cw_pend_b_n pend_b_n vss 3f
cw_tbs_s tbs_s vss 1f
cw_tbs_d tbs_d vss 1f
cw_tbs_h tbs_h vss 1f
cw_next_b_p next_b_p vss 3f
cw_next_b_n next_b_n vss 3f
cw_cv_gp cv_gp vss 2f
cw_cv_gn cv_gn vss 2f
cw_cv_s cv_s vss 1f
cw_cv_mirror cv_mirror vss 2f
cw_cv_out cv_out vss 2f
cw_cv_one cv_one vss 1f
cw_cv_two cv_two vss 1f
.ends
