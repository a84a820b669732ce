ortus loop on behavioural stand-ins

.include model/blocks_bhv.sp
.include analog/lpf.sp

* start near lock at 2.437 GHz, fb 1 ns behind ref
.param band0=0 band1=1 band2=1 band3=0 vcstart=0.624
.param fref=100e6 tref0=8.9n tenable=5n tstop=410n

* supplies
vvdd33 vdd33 0 {vdd33}
vvdd12 vdd12 0 {vdd}
vvss vss 0 0

* static controls
vb0 b0 vss {vdd*band0}
vb1 b1 vss {vdd*band1}
vb2 b2 vss {vdd*band2}
vb3 b3 vss {vdd*band3}
vicp1 icp1 vss 0
vicp0 icp0 vss {vdd}
vhold1 hold1 vss 0
vhold0 hold0 vss 0
vldo_en ldo_en vss {vdd}

* reference and detector enable through kit buffers
vref ref_source vss pulse(0 {vdd} {tref0} 40p 40p {0.5/fref - 40p} {1/fref})
xref_buffer ref ref_source vdd12 vss sg13g2_buf_1
venable enable_source vss pwl(0 0 {tenable} 0 {tenable + 40p} {vdd})
xenable_buffer pfd_en enable_source vdd12 vss sg13g2_buf_1

* blocks
xbandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre bandgap_bhv
xldo vdd33 vdd12 vss vbg ldo_en vdd27 pg ldo_bhv
xvco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on vco_bhv
xvco_buf vdd27 vdd12 vss op on out vco_buf_bhv
xprescaler vdd27 vdd12 vss op on step ib_pre pout prescaler_bhv
xdivider vdd12 vss pout n4 n3 n2 n1 n0 step fdiv wclk divider_bhv
xpfd vdd12 vss ref fdiv pfd_en up upb dn dnb pfd_bhv
xcp vdd12 vss up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp_bhv
xlpf vc vss lpf

* loads of the outputs that leave the ip
cout out vss 100f
cwclk wclk vss 5f

* modulator, co-simulated in icarus
amash_sense [%vd(fdiv vss)] [fdiv_d] mash_sense
.model mash_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
amash_reset reset_d mash_high
.model mash_high d_pullup
amash [fdiv_d reset_d] [nd4 nd3 nd2 nd1 nd0] mash
.model mash d_cosim simulation="ivlng" sim_args=["mash.vvp"] delay=50p
amash_drive [nd4 nd3 nd2 nd1 nd0] [n4 n3 n2 n1 n0] mash_drive
.model mash_drive dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p

.ic v(vc)={vcstart}
.options method=trap
.tran 8p {tstop}
.end
