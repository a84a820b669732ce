cml to cmos buffer bench

vsup27 vdd27 0 2.7
vsup12 vdd12 0 {vdd}
vsb12 vdd12 vdd12b 0
vsb27 vdd27 vdd27b 0

* ring-like drive, 300 mv single-ended swing at 1.5 v through emitter followers
vbp bp 0 dc 2.35 sin(2.35 0.15 2e9)
vbn bn 0 dc 2.35 sin(2.35 -0.15 2e9)
xqfp vdd27 bp ip 0 npn13G2 Nx=1
xqfn vdd27 bn in 0 npn13G2 Nx=1
xrfp ip 0 0 rppd w=1u l=13u
xrfn in 0 0 rppd w=1u l=13u

xdut vdd27b vdd12b 0 ip in out vco_buf

* 100 ff load
xcl out 0 cap_cmim w=8.16u l=8.16u

.control
set num_threads=1
op
let c = v(vdd12)
set core = "$&c"
let c = v(vdd12)/2
set half = "$&c"
let c = 0.2*v(vdd12)
set lo = "$&c"
let c = 0.8*v(vdd12)
set hi = "$&c"

* measured from 10 ns, once the ac coupling has settled
foreach f 2e9 2.8e9 3.1e9
  alter @vbp[sin] = [ 2.35 0.15 $f ]
  alter @vbn[sin] = [ 2.35 -0.15 $f ]
  let c = 1/$f/50
  set step = "$&c"
  let c = 10n + 7/$f
  set stop = "$&c"
  set start = 10n
  let c = 10n + 5/$f
  set end = "$&c"
  tran $step $stop 0 $step
  meas tran tr1 when v(out)=$half rise=1 td=$start
  meas tran tr2 when v(out)=$half rise=2 td=$start
  meas tran tr5 when v(out)=$half rise=5 td=$start
  set t1 = "$&tr1"
  meas tran tf1 when v(out)=$half fall=1 td=$t1
  set t2 = "$&tr2"
  meas tran tf2 when v(out)=$half fall=1 td=$t2
  meas tran trl when v(out)=$lo rise=2 td=$start
  set t3 = "$&trl"
  meas tran trh when v(out)=$hi rise=1 td=$t3
  meas tran tfh when v(out)=$hi fall=2 td=$start
  set t4 = "$&tfh"
  meas tran tfl when v(out)=$lo fall=1 td=$t4
  meas tran i12 avg i(vsb12) from=$start to=$end
  meas tran i27 avg i(vsb27) from=$start to=$end
  let period = (tr5 - tr1)/4
  let duty = 100*(tf1 - tr1)/period
  let duty2 = 100*(tf2 - tr2)/period
  let freq = 1e-9/period
  let rise_ps = 1e12*(trh - trl)
  let fall_ps = 1e12*(tfl - tfh)
  let power_mw = 1e3*(i12*$core + i27*2.7)
  echo "f_ghz = $&freq"
  echo "duty_pct = $&duty"
  echo "duty_next_pct = $&duty2"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "power_mw = $&power_mw"
end
.endc
.end
