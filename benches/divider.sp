* divider counting bench
.include analog/divider.sp

.param tp = 1.4286n
.param edge = 40p
.param tcode = {20*tp}

vsupply vdd12 0 {vdd}
vcore core 0 {vdd}
vground vss 0 0

* pout from the prescaler
* every eighth cycle has its high phase, and every eighth its low phase, stretched by a quarter
* period, as a phase step of the prescaler does.
vclock clock 0 pwl(0 0 {0*tp+edge} {vdd} {0.5*tp} {vdd} {0.5*tp+edge} 0
+ {1*tp} 0 {1*tp+edge} {vdd} {1.5*tp} {vdd} {1.5*tp+edge} 0 {2*tp} 0 {2*tp+edge} {vdd}
+ {2.75*tp} {vdd} {2.75*tp+edge} 0 {3.25*tp} 0 {3.25*tp+edge} {vdd}
+ {3.75*tp} {vdd} {3.75*tp+edge} 0 {4.25*tp} 0 {4.25*tp+edge} {vdd}
+ {4.75*tp} {vdd} {4.75*tp+edge} 0 {5.25*tp} 0 {5.25*tp+edge} {vdd}
+ {5.75*tp} {vdd} {5.75*tp+edge} 0 {6.25*tp} 0 {6.25*tp+edge} {vdd}
+ {6.75*tp} {vdd} {6.75*tp+edge} 0 {7.5*tp} 0 {7.5*tp+edge} {vdd} {8*tp} {vdd} {8*tp+edge} 0
+ {8.5*tp} 0) r=0
xclock pout clock vdd12 vss sg13g2_buf_4
cw_pout pout vss 6f

* fixed codes 16 19 24 27 30 31, then a 4-bit lfsr on n3..n0
vfix3 fix3 0 pwl(0 0 {2*tcode} 0 {2*tcode+edge} {vdd})
vfix2 fix2 0 pwl(0 0 {4*tcode} 0 {4*tcode+edge} {vdd})
vfix1 fix1 0 pwl(0 0 {tcode} 0 {tcode+edge} {vdd} {2*tcode} {vdd} {2*tcode+edge} 0
+ {3*tcode} 0 {3*tcode+edge} {vdd})
vfix0 fix0 0 pwl(0 0 {tcode} 0 {tcode+edge} {vdd} {2*tcode} {vdd} {2*tcode+edge} 0
+ {3*tcode} 0 {3*tcode+edge} {vdd} {4*tcode} {vdd} {4*tcode+edge} 0
+ {5*tcode} 0 {5*tcode+edge} {vdd})
vrun run 0 pwl(0 0 {6*tcode} 0 {6*tcode+edge} {vdd})

* modulator stand-in
* the code registers are clocked by fdiv like the modulator, and a delay cell after each
* register makes n arrive late in the cycle, as a slow modulator would.
xfeed lfsr0 state3 state2 vdd12 vss sg13g2_xor2_1
xpick3 next3 fix3 state2 run vdd12 vss sg13g2_mux2_1
xpick2 next2 fix2 state1 run vdd12 vss sg13g2_mux2_1
xpick1 next1 fix1 state0 run vdd12 vss sg13g2_mux2_1
xpick0 next0 fix0 lfsr0 run vdd12 vss sg13g2_mux2_1
xhold3 state3 state3_n fdiv next3 vdd12 vdd12 vss sg13g2_dfrbp_1
xhold2 state2 state2_n fdiv next2 vdd12 vdd12 vss sg13g2_dfrbp_1
xhold1 state1 state1_n fdiv next1 vdd12 vdd12 vss sg13g2_dfrbp_1
xhold0 state0 state0_n fdiv next0 vdd12 vdd12 vss sg13g2_dfrbp_1
xlate3 late3 state3 vdd12 vss sg13g2_dlygate4sd3_1
xlate2 late2 state2 vdd12 vss sg13g2_dlygate4sd3_1
xlate1 late1 state1 vdd12 vss sg13g2_dlygate4sd3_1
xlate0 late0 state0 vdd12 vss sg13g2_dlygate4sd3_1
xdrive4 n4 vdd12 vdd12 vss sg13g2_buf_1
xdrive3 n3 late3 vdd12 vss sg13g2_buf_1
xdrive2 n2 late2 vdd12 vss sg13g2_buf_1
xdrive1 n1 late1 vdd12 vss sg13g2_buf_1
xdrive0 n0 late0 vdd12 vss sg13g2_buf_1

xdut core vss pout n4 n3 n2 n1 n0 step fdiv wclk divider

* next stages
xstepin step_buf step vdd12 vss sg13g2_buf_1
xwatch wclk_n wclk vdd12 vss sg13g2_inv_1
cw_step step vss 4f
cw_fdiv fdiv vss 8f
cw_wclk wclk vss 4f
cw_n3 n3 vss 3f
cw_n2 n2 vss 3f
cw_n1 n1 vss 3f
cw_n0 n0 vss 3f

.control
set num_threads=1
option method=trap
set total_count = 0
set total_step = 0
set total_width = 0
set total_wclk = 0
set total_cycles = 0
set worst_spread = 0
set worst_delay = 0
set least_setup = 1000
set least_hold = 1000
set least_delay = 1000
set failed = 0

foreach mhz 700 1125
  let period = 1e-6/$mhz
  let stop = 210*period
  let limit = period/50
  alterparam tp = $&period
  reset
  tran 10p $&stop 0 $&limit
  linearize v(vdd12) v(pout) v(fdiv) v(step) v(wclk) v(n3) v(n2) v(n1) v(n0) i(vcore)
  let start = 20*period
  let supply = 0
  meas tran supply avg i(vcore) from=$&start to=$&stop
  let current_ma = -supply*1e3

  let t = time
  let vp = v(pout)
  let vf = v(fdiv)
  let vs = v(step)
  let vw = v(wclk)
  let b3 = v(n3)
  let b2 = v(n2)
  let b1 = v(n1)
  let b0 = v(n0)
  let th = v(vdd12)[0]/2
  let points = length(t)

  * edge scan
  * the prescaler takes step at its mux edge, ahead of pout, so step is read 150 ps before each
  * rising pout edge.
  let ticks = 0
  let rise1 = 0
  let rise2 = 0
  let stepped = 0
  let changed = -1
  let fdivs = 0
  let ticks_rise = 0
  let ticks_fall = 0
  let stepped_rise = 0
  let code_p = 0
  let code_k = 0
  let last_rise = 0
  let wclks = 0
  let ticks_wclk = 0
  let count_errors = 0
  let step_errors = 0
  let width_errors = 0
  let wclk_errors = 0
  let cycles = 0
  let delay_min = 1
  let delay_max = -1
  let step_delay = -1
  let setup = 1
  let hold = 1
  let launch = 0
  let fresh = 0
  let lead = 15
  let i = 1
  while i < points
    let dt = t[i] - t[i-1]

    if vp[i-1] < th
      if vp[i] >= th
        let ticks = ticks + 1
        let rise2 = rise1
        let rise1 = t[i-1] + (th - vp[i-1])/(vp[i] - vp[i-1])*dt
        if i > lead
          if vs[i-lead] > th
            let stepped = stepped + 1
          end
        end
      end
    end

    if vf[i-1] < th
      if vf[i] >= th
        let edge_time = t[i-1] + (th - vf[i-1])/(vf[i] - vf[i-1])*dt
        let fdivs = fdivs + 1
        * The step counter has no reset, and its power-up count can run into the second divider
        * cycle before the first boundary loads k, so only cycles after the third edge are judged.
        if fdivs > 3
          let cycles = cycles + 1
          if ticks - ticks_rise <> 4 + code_p
            let count_errors = count_errors + 1
          end
          if stepped - stepped_rise <> code_k
            let step_errors = step_errors + 1
          end
          if ticks - ticks_fall < 2
            let width_errors = width_errors + 1
          end
        end
        if fdivs > 1
          let delay = edge_time - rise1
          if delay < delay_min
            let delay_min = delay
          end
          if delay > delay_max
            let delay_max = delay
          end
          if changed > last_rise
            if rise2 - changed < setup
              let setup = rise2 - changed
            end
          end
        end
        let code_p = 2*(b3[i] gt th) + (b2[i] gt th)
        let code_k = 2*(b1[i] gt th) + (b0[i] gt th)
        let ticks_rise = ticks
        let stepped_rise = stepped
        let last_rise = edge_time
        let launch = rise1
        let fresh = 1
      end
    else
      if vf[i] < th
        if fdivs > 1
          if ticks - ticks_rise <> 2
            let width_errors = width_errors + 1
          end
        end
        let ticks_fall = ticks
      end
    end

    if (vs[i-1] - th)*(vs[i] - th) < 0
      if fdivs > 1
        let delay = t[i-1] + (th - vs[i-1])/(vs[i] - vs[i-1])*dt - rise1
        if delay > step_delay
          let step_delay = delay
        end
      end
    end

    if vw[i-1] < th
      if vw[i] >= th
        if fdivs > 1
          if ticks - ticks_wclk <> 2
            let wclk_errors = wclk_errors + 1
          end
        end
        let ticks_wclk = ticks
      end
    end

    let moved = 0
    if (b3[i-1] - th)*(b3[i] - th) < 0
      let moved = 1
    end
    if (b2[i-1] - th)*(b2[i] - th) < 0
      let moved = 1
    end
    if (b1[i-1] - th)*(b1[i] - th) < 0
      let moved = 1
    end
    if (b0[i-1] - th)*(b0[i] - th) < 0
      let moved = 1
    end
    if moved > 0
      let changed = t[i]
      if fresh > 0
        if fdivs > 1
          if changed - launch < hold
            let hold = changed - launch
          end
        end
        let fresh = 0
      end
    end

    let i = i + 1
  end

  * per run figures
  let spread = (delay_max - delay_min)*1e12
  let step_delay_ps = step_delay*1e12
  let setup_ps = setup*1e12
  let setup_ns = setup*1e9
  let hold_ns = hold*1e9
  let fdiv_delay_ps = delay_min*1e12
  echo "current_ma_f$mhz = $&current_ma"
  echo "cycles_f$mhz = $&cycles"
  echo "count_errors_f$mhz = $&count_errors"
  echo "step_errors_f$mhz = $&step_errors"
  echo "fdiv_spread_ps_f$mhz = $&spread"
  echo "step_delay_ps_f$mhz = $&step_delay_ps"
  echo "n_setup_ns_f$mhz = $&setup_ns"
  echo "n_hold_ns_f$mhz = $&hold_ns"
  echo "fdiv_delay_ps_f$mhz = $&fdiv_delay_ps"

  * runs that miss edges fail
  if cycles < 25
    set failed = 1
  end
  if step_delay < 0
    set failed = 1
  end
  if delay_max < 0
    set failed = 1
  end
  if current_ma <= 0
    set failed = 1
  end

  let sum = $total_count + count_errors
  set total_count = "$&sum"
  let sum = $total_step + step_errors
  set total_step = "$&sum"
  let sum = $total_width + width_errors
  set total_width = "$&sum"
  let sum = $total_wclk + wclk_errors
  set total_wclk = "$&sum"
  let sum = $total_cycles + cycles
  set total_cycles = "$&sum"
  let worst = ($worst_spread gt spread)*$worst_spread + ($worst_spread le spread)*spread
  set worst_spread = "$&worst"
  let worst = ($worst_delay gt step_delay_ps)*$worst_delay + ($worst_delay le step_delay_ps)*step_delay_ps
  set worst_delay = "$&worst"
  let worst = ($least_setup lt setup_ns)*$least_setup + ($least_setup ge setup_ns)*setup_ns
  set least_setup = "$&worst"
  let worst = ($least_hold lt hold_ns)*$least_hold + ($least_hold ge hold_ns)*hold_ns
  set least_hold = "$&worst"
  let worst = ($least_delay lt fdiv_delay_ps)*$least_delay + ($least_delay ge fdiv_delay_ps)*fdiv_delay_ps
  set least_delay = "$&worst"
end

* totals of both clock rates
if $failed > 0
  set total_count = 999
  set total_step = 999
end
echo "cycles = $total_cycles"
echo "count_errors = $total_count"
echo "step_errors = $total_step"
echo "fdiv_width_errors = $total_width"
echo "wclk_errors = $total_wclk"
echo "fdiv_spread_ps = $worst_spread"
echo "step_delay_ps = $worst_delay"
echo "n_setup_ns = $least_setup"
echo "n_hold_ns = $least_hold"
echo "fdiv_delay_ps = $least_delay"
.endc
.end
