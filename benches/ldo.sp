ldo and bandgap bench

* supplies, bandgap and ldo currents sensed apart
vsup vdd33 0 dc {vdd33} pwl(0 {vdd33} 1 {vdd33})
vsbg vdd33 vdd33bg 0
vsldo vdd33 vdd33ldo 0
v12 vdd12 0 {vdd}

* bandgap with its four consumers, pins between 0.5 and 1.1 v
xbg vdd33bg 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
vsdac ib_dac kdac 0
vsv2i ib_v2i kv2i 0
vscp ib_cp kcp 0
vspre ib_pre kpre 0
xkdac kdac kdac 0 0 sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xkv2i kv2i kv2i 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xkcp kcp kcp 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xkpre kpre kpre 0 0 sg13_hv_nmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* enable from a core buffer
vpen pen 0 dc {vdd} pulse(0 {vdd} 1u 40p 40p 1 2)
xen1 enb pen vdd12 0 sg13g2_inv_1
xen2 en enb vdd12 0 sg13g2_inv_1

xldo vdd33ldo vdd12 0 vbg en vdd27 pg ldo

* power good into a core gate
xpg pgb pg vdd12 0 sg13g2_inv_1

* load, a 100 to 1 hv nmos mirror
vsload vdd27 kload 0
iref 0 kref 0
xkref kref kref 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 ad=4p as=4p pd=20.8u ps=20.8u
xkload kload kref 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 ad=200p as=200p pd=1080u ps=1080u

.control
set num_threads=1

* operating points at no load and 30 mA
op
let supply = v(vdd33)
set supply = "$&supply"
let vbg_v = v(vbg)
let ib_dac_ua = 1e6*i(vsdac)
let ib_v2i_ua = 1e6*i(vsv2i)
let ib_cp_ua = 1e6*i(vscp)
let ib_pre_ua = 1e6*i(vspre)
let pin_low_v = v(kcp)
let pin_high_v = v(kdac)
let bandgap_ua = 1e6*i(vsbg)
let vdd27_0ma = v(vdd27)
let iq_ua = 1e6*(i(vsldo) - i(v12))
let pg_0ma = v(pg)
echo "vbg_v = $&vbg_v"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_pin_low_v = $&pin_low_v"
echo "ib_pin_high_v = $&pin_high_v"
echo "bandgap_ua = $&bandgap_ua"
echo "vdd27_0ma_v = $&vdd27_0ma"
echo "iq_ua = $&iq_ua"
echo "pg_0ma_v = $&pg_0ma"

alter iref dc = 270u
op
let vdd27_30ma = v(vdd27)
let load_ma = 1e3*i(vsload)
let target = 0.99*v(vdd27)
set target = "$&target"
echo "load_ma = $&load_ma"
echo "vdd27_30ma_v = $&vdd27_30ma"

* dropout, input less output where the output has fallen 1 %
* the sweep runs ahead of every transient because a dc sweep after a tran here
* converged to a false bandgap state that no operating point reproduces
dc vsup $supply 2.4 -0.005
meas dc vin_drop find v(vdd33) when v(vdd27)=$target fall=1
let dropout_v = vin_drop - $target
echo "dropout_v = $&dropout_v"

* soft start and power good at 30 mA
tran 2n 10u
meas tran t_en when v(en)=0.6 rise=1
meas tran t_reg when v(vdd27)=2.619 rise=1
meas tran t_pg when v(pg)=0.6 rise=1
meas tran pg_at find v(vdd27) at=t_pg
meas tran vdd27_end find v(vdd27) at=9.9u
let softstart_us = 1e6*(t_reg - t_en)
let pg_delay_us = 1e6*(t_pg - t_en)
echo "softstart_us = $&softstart_us"
echo "pg_delay_us = $&pg_delay_us"
echo "pg_threshold_v = $&pg_at"
echo "vdd27_end_v = $&vdd27_end"

* soft start at no load
alter iref dc = 0
tran 2n 10u
meas tran t_en0 when v(en)=0.6 rise=1
meas tran t_reg0 when v(vdd27)=2.619 rise=1
let softstart_0ma_us = 1e6*(t_reg0 - t_en0)
echo "softstart_0ma_us = $&softstart_0ma_us"


* bandgap start-up on a supply ramp
alter @vsup[pwl] = [ 0 0 5u $supply 1 $supply ]
tran 5n 20u
meas tran vbg_ramp find v(vbg) at=19.9u
echo "vbg_after_ramp_v = $&vbg_ramp"
.endc
.end
