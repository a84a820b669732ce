bias start-up bench

* both supplies from 0 v in 1 us
vsup33 vdd33 0 dc 0 pwl(0 0 1u {vdd33})
vsup12 vdd12 0 dc 0 pwl(0 0 1u {vdd})

* rst_n rises at the end of the ramp, and ldo_en follows it through the logic's buffers
* the second run holds it low 60 us longer, as the datasheet's rst_n pin asks
vrst rst 0 dc 0 pwl(0 0 1u 0 1.04u {vdd})
xrst1 rstb rst vdd12 0 sg13g2_inv_1
xrst2 en rstb vdd12 0 sg13g2_inv_1

* bandgap and regulator
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vdd12 0 vbg en vdd27 pg ldo
xpg pgb pg vdd12 0 sg13g2_inv_1
cw_vbg vbg 0 10f
cw_ib_dac ib_dac 0 8f
cw_ib_v2i ib_v2i 0 8f
cw_ib_cp ib_cp 0 8f
cw_ib_pre ib_pre 0 8f

* input diodes of the pump and the prescaler
xcp_bias ib_cp ib_cp 0 0 sg13_lv_nmos w=17.5u l=2u ng=8 ad=3.17p as=3.17p pd=24.8u ps=24.8u
xpre_bias ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* band 8, and vc held at 0.6 v, each through 1 kohm
vs_b3 s_b3 0 dc 0 pwl(0 0 1u {vdd})
xs_b3 s_b3 b3 0 rppd w=1u l=3.85u
vs_b0 s_b0 0 0
xs_b0 s_b0 b0 0 rppd w=1u l=3.85u
vs_b1 s_b1 0 0
xs_b1 s_b1 b1 0 rppd w=1u l=3.85u
vs_b2 s_b2 0 0
xs_b2 s_b2 b2 0 rppd w=1u l=3.85u
vs_vc s_vc 0 dc 0 pwl(0 0 1u 0.6)
xs_vc s_vc vc 0 rppd w=1u l=3.85u
cw_vc vc 0 8f

* the oscillator as the vco level wires it, with the band dac's and the v-to-i's outputs on ammeters
xring vdd27 0 vgp vtb op on ring
xreplica vdd27 0 vtb vgp replica
xband_dac vdd27 0 ib_dac b0 b1 b2 b3 isum_dac band_dac
vsdac isum_dac vtb 0
xv2i vdd27 0 vc ib_v2i isum_v2i v2i
vsv2i isum_v2i vtb 0
cw_vgp vgp 0 20f
cw_vtb vtb 0 20f
cw_op op 0 12f
cw_on on 0 12f

* 10 ohm across the first stage's outputs keeps the ring from starting, so the run steps at
* the pace of the bias. It carries no current at balance, and the tails set the ring's
* current whether it runs or not.
rhold xring.o1a xring.o1b 10

* output buffer into 100 ff
xbuf vdd27 vdd12 0 op on out vco_buf
xout out 0 cap_cmim w=8.16u l=8.16u

* at ss and at ff and 125 c the regulator's start stopped on a collapsed step at the default
* tolerance and at 1e-4
.options reltol=1e-5

.control
set num_threads=1

* rst_n at the end of the ramp
tran 1n 200u 0 20n

* pg may pulse while vdd33 ramps with the regulator off, which the logic ignores in reset
meas tran t_pg when v(pg)=0.6 rise=1 td=1.04u
meas tran idac_end find i(vsdac) at=199.9u
meas tran idac_late find i(vsdac) at=150u
meas tran iv2i_end find i(vsv2i) at=199.9u
meas tran iv2i_late find i(vsv2i) at=150u
meas tran vdd12_end find v(vdd12) at=199.9u
let imbalance = abs(v(op) - v(on))
meas tran imbalance_max max imbalance from=2u to=200u

* the final values must hold over the last 50 us, or the settling times below mean nothing
let dac_drift_pct = 100*abs(idac_late/idac_end - 1)
let v2i_drift_pct = 100*abs(iv2i_late/iv2i_end - 1)
echo "dac_drift_pct = $&dac_drift_pct"
echo "v2i_drift_pct = $&v2i_drift_pct"
if dac_drift_pct > 0.05
  echo "error: the band dac's current still drifts at the end of the run"
  quit 1
end
if v2i_drift_pct > 0.05
  echo "error: the v-to-i's current still drifts at the end of the run"
  quit 1
end

* last time outside 0.5 % of the final value, from the end of the ramp
let dac_error = abs(i(vsdac)/idac_end - 1)
let v2i_error = abs(i(vsv2i)/iv2i_end - 1)
meas tran t_dac when dac_error=0.005 cross=last
meas tran t_v2i when v2i_error=0.005 cross=last

* error where the first search window opens, about 1.5 us after pg
let t_search = t_pg + 1.5u
set t_search = "$&t_search"
meas tran idac_search find i(vsdac) at=$t_search
meas tran iv2i_search find i(vsv2i) at=$t_search

let pg_us = 1e6*(t_pg - 1u)
let dac_settle_us = 1e6*(t_dac - 1u)
let v2i_settle_us = 1e6*(t_v2i - 1u)
let dac_search_pct = 100*(idac_search/idac_end - 1)
let v2i_search_pct = 100*(iv2i_search/iv2i_end - 1)
let idac_ua = 1e6*idac_end
let iv2i_ua = 1e6*iv2i_end
let imbalance_mv = 1e3*imbalance_max
echo "pg_us = $&pg_us"
echo "dac_settle_us = $&dac_settle_us"
echo "v2i_settle_us = $&v2i_settle_us"
echo "dac_search_pct = $&dac_search_pct"
echo "v2i_search_pct = $&v2i_search_pct"
echo "idac_ua = $&idac_ua"
echo "iv2i_ua = $&iv2i_ua"
echo "ring_imbalance_mv = $&imbalance_mv"

* rst_n 60 us after the end of the ramp
* every vector takes a new name here, so that a measure that fails can't read the first run's
set core = "$&vdd12_end"
alter @vrst[pwl] = [ 0 0 61u 0 61.04u $core ]
tran 1n 260u 0 20n

meas tran h_t_pg when v(pg)=0.6 rise=1 td=61.04u
meas tran h_idac_end find i(vsdac) at=259.9u
meas tran h_idac_late find i(vsdac) at=210u
meas tran h_iv2i_end find i(vsv2i) at=259.9u
meas tran h_iv2i_late find i(vsv2i) at=210u
meas tran h_vdd27_end find v(vdd27) at=259.9u
let h_imbalance = abs(v(op) - v(on))
meas tran h_imbalance_max max h_imbalance from=2u to=260u

let held_dac_drift_pct = 100*abs(h_idac_late/h_idac_end - 1)
let held_v2i_drift_pct = 100*abs(h_iv2i_late/h_iv2i_end - 1)
echo "held_dac_drift_pct = $&held_dac_drift_pct"
echo "held_v2i_drift_pct = $&held_v2i_drift_pct"
if held_dac_drift_pct > 0.05
  echo "error: the band dac's current still drifts at the end of the held run"
  quit 1
end
if held_v2i_drift_pct > 0.05
  echo "error: the v-to-i's current still drifts at the end of the held run"
  quit 1
end

* last time outside 0.5 % of the final value, from rst_n
let h_dac_error = abs(i(vsdac)/h_idac_end - 1)
let h_v2i_error = abs(i(vsv2i)/h_iv2i_end - 1)
meas tran h_t_dac when h_dac_error=0.005 cross=last
meas tran h_t_v2i when h_v2i_error=0.005 cross=last

let h_t_search = h_t_pg + 1.5u
set h_t_search = "$&h_t_search"
meas tran h_idac_search find i(vsdac) at=$h_t_search
meas tran h_iv2i_search find i(vsv2i) at=$h_t_search
meas tran h_vdd27_search find v(vdd27) at=$h_t_search

let held_pg_us = 1e6*(h_t_pg - 61u)
let held_dac_settle_us = 1e6*(h_t_dac - 61u)
let held_v2i_settle_us = 1e6*(h_t_v2i - 61u)
let held_dac_search_pct = 100*(h_idac_search/h_idac_end - 1)
let held_v2i_search_pct = 100*(h_iv2i_search/h_iv2i_end - 1)
let held_vdd27_search_mv = 1e3*(h_vdd27_search - h_vdd27_end)
let held_imbalance_mv = 1e3*h_imbalance_max
echo "held_pg_us = $&held_pg_us"
echo "held_dac_settle_us = $&held_dac_settle_us"
echo "held_v2i_settle_us = $&held_v2i_settle_us"
echo "held_dac_search_pct = $&held_dac_search_pct"
echo "held_v2i_search_pct = $&held_v2i_search_pct"
echo "held_vdd27_search_mv = $&held_vdd27_search_mv"
echo "held_ring_imbalance_mv = $&held_imbalance_mv"
.endc
.end
