# Behavioural model

The model is the Ortus loop in ngspice with every block reduced to the equation that the loop
needs, each fitted at one corner to short transistor runs of that block. The bench `model` measures
the blocks, writes the fitted parameter set and runs the model from reset release to lock and
through a loss of reference. The bench `loop` uses the same model, started in lock, as the
settling run and as the reference for the transistor loop.

| Part | File | Behaviour |
|---|---|---|
| oscillator and prescaler | `vco.va` | phase integrator `phase = idt(f(band, vc))`, with `pout` at a quarter of the rate and at a fifth while `step` is high; `out` with the buffer's duty cycle; draws `osc_idd` from `vdd27` and runs once `vdd27` is up; the deck feeds it vc through the tuning lag |
| divider | `divider.sp` | XSPICE copy of the two 2/3 cells and `divctl`, gate for gate |
| detector | `pfd.sp` | two XSPICE flops, cleared once both are set, with output buffers that place the edges of up and dn as the transistor detector does |
| pump | `pump.sp` | up and down currents of the code, each scaled by its shape over vc; a dummy node that takes the source not switched to vc, and a servo that adds to the down current from the dummy's distance to vc; the output node's capacitance; each hold level through its own resistance |
| filter | `filter.sp` | R, C1 and C2 |
| regulator | `regulator.sp` | `vdd27` ramps to `ldo_vout` over `ldo_ramp`, starting `ldo_delay` after `ldo_en`; `pg` above `ldo_pg_level` |
| logic | the wrapper | the RTL through `d_cosim` in Icarus |

The band table gives each band a quadratic in vc about `osc_vc_mid`:
f = `osc_f_NN` + `osc_k_NN` u + `osc_c_NN` u², with u = vc - `osc_vc_mid`, held between
`osc_vc_low` and `osc_vc_high` and continued on the end slopes outside. The band code is read from
b3..b0 as smooth levels, so a band code in transit gives a weighted mix of its neighbours.
The bench measures bands 0, 7 and 15 at both ends and the middle of vc. The bands are
geometric and the gain is proportional to the frequency, so the bands between are interpolated
in log frequency, and each band gets the quadratic through its three points. A band measured
at two vc only gets the exponential through them, kept as its quadratic (the third-order term
is below 2e-4 of the frequency over the range).

The ring's frequency follows vc through the V-to-I and the tail mirror with a lag of several
nanoseconds, and the frequency first dips before it rises. The deck therefore feeds the
oscillator from vc through two equal poles of `osc_lag`. The bench steps vc by 50 mV at the
middle point of the middle band it measures (band 7 in bench `model`, the start band in bench
`loop`), runs on for 20 ns, and takes the mean delay of the frequency, the area between the
settled step and each period's frequency over the step's size, as `2 osc_lag`. The frequency
after the step is that of the last 4 ns. In band 7 the mean delay is 7.4 ns at tt, 10.4 ns at
ss and 5.1 ns at ff, which the margin counts as a delay beside the detector's half period. Without the lag the model's ten cycles
from the 3 ns start ran up to 208 ps ahead of the transistors' at tt, although the settling
run, whose detector, pump and filter are transistors, stayed within 20 ps of the model.

The pump carries the transistor pump's dummy branch. While only dn is on, the up current
charges the dummy node (`cp_dum_c`), and while only up is on, the down current discharges it.
The servo then moves the down current by `cp_servo_vJJ_NN`, read at the dummy's distance from
vc less its idle offset `cp_dum_offset`, on a grid of `cp_servo_step` (entry 06 at zero), and
at vc = JJ vdd/12 for JJ from 04 to 08, linear between those and held beyond, through three
equal poles of `cp_servo_tau`. The servo weakens towards the top of vc (at tt it adds 118 uA at
+100 mV with vc at 0.5 V and 96 uA with vc at 0.7 V), so one table at vdd/2 gave up to 21 % of
the 1 ns charge too little at -3.5 ns where the word 28.0 locks. While the pump is held, no source reaches the dummy, and
1 MOhm ties it to vc. The down current is

    i_dn = max(0, i_dn,code + i_servo) * shape_dn(vc),    C_dum dv_dum/dt = (1 - up) i_up - (1 - dn) i_dn

with up and dn the switch levels from 0 to 1. The extra down current grows with the time that
dn alone is on, so the charge per cycle with fb leading grows faster than with ref leading.
The bench measures `cp_servo_vJJ_NN` with dn on and the dummy forced, and `cp_dum_c` with both
switches on, where neither source reaches the dummy. The small-signal lag of the servo at
100 MHz fits three poles, but in the trains below the added down current comes sooner than that
lag gives (366 ps from 100 MHz against 225 ps fitted, at tt), so `cp_servo_tau` is fitted on
the trains.

The trains drive the detector, pump and filter (transistors, biased from the bandgap) with
reference and feedback edges, each offset after two cycles of +-0.4 ns of alternating sign, the
last opposite to it, with vc held through 1 MOhm where a word locks on the fitted band table.
At the vc of 24.37 the offsets are +-0.2, 0.5, 1, 1.5, 2.5 and 3.5 ns, and at the vc of 20.0
and 28.0 they are +-1 and 3.5 ns. The net charge of each reference cycle is taken over a
period from 0.4 of a period before its reference edge, so that 3.5 ns of either sign falls
whole into its cycle. The same edges then drive the model's detector, pump and filter, and
`cp_servo_tau` is the one at which the model's charge at -3.5 ns departs from the transistors'
as far above as below over the trains, each in % of its own charge at 1 ns. The transistors'
servo is quicker where vc is low, which one lag cannot follow: at ss, the lag that fits the vc
of 24.37 gave 13.5 % too little charge at -3.5 ns where 28.0 locks. Bench `loop` runs the first
train alone, at its start's vc. The bench prints the
largest difference of the two curves over every train (`pump_model_pct`), in % of the mean
size of the transistors' charge at -1 and +1 ns of the same train, and the largest distance of
the first train's curve within 1.5 ns from the straight line through its -1 and +1 ns points
(`pump_linearity_pct`). It writes the first train's curves as `pump_charge.txt`, which
`scripts/plot_charge.tcl` draws, and the others as `pump_charge_w20p0.txt` and
`pump_charge_w28p0.txt`:

    tclsh scripts/plot_charge.tcl doc/plots/pump_charge.png build/signoff/ortus/spec/model/tt ...

![Charge per cycle against offset](../doc/plots/pump_charge.png)

The charge that the transistor pump delivers through its output is less than its currents
give, because its output node (the switches' and hold switches' junctions and the servo's
input gates, about 0.25 pF at tt) takes its share as vc moves. That capacitance sits beside C2
in the product and is left out of the filter's own run, so the pump model carries it as
`cp_out_c`, measured at 100 MHz on the idle pump.

The detector's up and dn times (`pfd_up_delay` to `pfd_dn_end`) are taken where each switch's
gate crosses its complement's (up and upb, dn and dnb), which is where the pump steers its
source. At the crossings of up and dn at vdd/2 the up pulse is about 190 ps shorter than dn at
zero offset at tt, which put 19 fC of down charge into every cycle of the model.

A stepped prescaler cycle must take exactly one oscillator cycle more. In the model the
prescaler's rate falls to a fifth of the oscillator's while `step` is high, and is linear in
its level, so the stretch is exact when `step` rises and falls at the same prescaler phase. The
divider therefore raises `step` 26 ps after the first prescaler edge of a stepped cycle and drops
it a quarter later after the last, which makes up for the slower phase in between; it does not
use divctl's own step delay, because only the stretch's sum reaches fdiv, and a window that
starts late takes in a different vc at each end. The divider also raises `watch` before each
prescaler edge that launches fdiv or moves `step`, and the oscillator then shortens its time
steps to reach that edge within 2 ps. Elsewhere it takes five steps a prescaler cycle. The
output `out` is resolved only from `fine_from` on, at 50 steps an oscillator cycle. Every edge
inside the XSPICE parts carries a delay written in ps. The prescaler's own delay is left out,
because it only moves every fdiv edge by the same time.

## Parameter sets

A parameter set is a text file with one `name = value` a line in SI units; `#` starts a comment.
The bench `model` writes its set as `model.txt` in its run folder, each group under a comment
that names the run that measured it. A set may leave out bands of the table; a band that is left
out does not oscillate. `tests/cases/model_tt.txt`, `model_ss.txt` and `model_ff.txt` are copies
of the sets that the bench wrote at each corner from the schematic, and the logic bench's sets
(`model_logic_*.txt`, `placed_*.txt`) are derived from them. `scripts/logic_cases.tcl` writes all
of them from three fitted sets, and `make test` fails when a filter value, band frequency or gain
of a committed set is more than 5 % from the set fitted in the same sign-off run.

| Names | Meaning | Measured by |
|---|---|---|
| `vdd`, `vdd33` | supplies of the corner | |
| `osc_f_NN`, `osc_k_NN`, `osc_c_NN` | band NN at `osc_vc_mid`: Hz, Hz/V, Hz/V² | oscillator with regulator, bandgap, buffer and prescaler |
| `osc_vc_low`, `osc_vc_mid`, `osc_vc_high` | range of the band table | |
| `osc_duty`, `osc_duty_slope` | `out` high share at 2.5 GHz, and its change per GHz | same run |
| `osc_idd` | current from `vdd27` | same run |
| `osc_lag` | time constant of each of the tuning's two poles, half the mean delay of a 50 mV step of vc | same run, middle band |
| `div_fdiv_delay`, `div_wclk_delay` | `pout` rising to fdiv and wclk rising | divider chain on a `pout` source |
| `pfd_up_delay`, `pfd_dn_delay` | ref to up, fb to dn, each where the switch's gate crosses its complement's | detector and pump |
| `pfd_up_end`, `pfd_dn_end` | up and dn end after the fb edge that ends a cycle led by ref | same run |
| `pfd_set_skew` | ref's flop sets this much later than fb's, from the ends of a cycle led by fb | same run |
| `cp_up_0`..`cp_up_3`, `cp_dn_0`..`cp_dn_3` | currents of codes 0 to 3 at vc = vdd/2 | pump with up or dn held, the dummy held at its idle level |
| `cp_up_shape_00`..`12`, `cp_dn_shape_00`..`12` | current at vc = j vdd/12 over the current at vdd/2, default code | same run |
| `cp_hold_low`, `cp_hold_mid`, `cp_hold_high` | hold levels, where the held pump's current into vc crosses zero over a sweep of vc | same run |
| `cp_hold_r_low`, `cp_hold_r`, `cp_hold_r_high` | resistance of the low, middle and high hold at its level | same run |
| `cp_dum_c` | capacitance of the dummy node at 100 MHz | pump with both switches on |
| `cp_dum_offset` | idle level of the dummy less vc, at vc = vdd/2 | pump with up and dn off |
| `cp_out_c` | capacitance of the pump's output at 100 MHz | pump with up and dn off |
| `cp_servo_v04_00`..`cp_servo_v08_12`, `cp_servo_step` | added down current at `cp_servo_step` (V) apart, entry 06 at the idle level, at vc = JJ vdd/12, dn on, default code | pump with dn on and the dummy forced |
| `cp_servo_tau` | time constant of each of the servo's three poles | trains of edges through detector, pump and filter, against the model |
| `lpf_r`, `lpf_c1`, `lpf_c2` | filter | small-signal run of `lpf` |
| `ldo_delay`, `ldo_ramp`, `ldo_vout`, `ldo_pg_level` | regulator start after `en` | bandgap and regulator |

A set that gives `pfd_reset_delay` in place of the three detector ends, as the first sets did,
reads as a detector whose up and dn both end `pfd_reset_delay` after the later of the two
rose. A set without `cp_dum_c` gets the dummy and servo of the tt fit (4.3 pF, 1.2 mS over the
whole grid, 225 ps) and `cp_hold_r` for every hold level. A set without `osc_lag` and
`cp_out_c` gets an oscillator without tuning lag and a pump without output capacitance, and a
set with one servo table `cp_servo_NN` gets it at every vc.

## Building and running a deck

`model.tcl` builds a deck from a parameter set and a logic wrapper and runs it. A wrapper
with the logic's ports (table below) is compiled by Icarus with its sources. The example runs
the start-up at the word 24.37 for 40 us:

    source model/model.tcl
    set parameters [model::read_parameters tests/cases/model_tt.txt]
    set folder [file normalize build/model/startup]
    set osdi [model::build_oscillator $folder]
    set sources [split [string trim [read [open rtl/ortus_logic.f]]] \n]
    set logic [model::build_logic $folder logic_cosim [concat $sources model/logic_cosim.sv]]
    model::deck $folder startup $parameters -logic $logic -stop 40e-6 \
        -writes [model::word_writes 100e-9 24.37]
    set result [model::run $folder startup $osdi]
    set table [dict get $result table]

`model::word_writes` gives the two register writes of a word (addresses 0 and 1, low half
first). `model::run` runs ngspice in one thread and fails on any error line in the log, which also
holds what the wrapper prints. It returns a dict of `table` (the saved vectors, as
`scripts/waveform.tcl` reads them), `log` and `cpu` (seconds). Options of `model::deck`:

| Option | Default | Meaning |
|---|---|---|
| `-logic` | | compiled wrapper (required) |
| `-stop` | | length of the run in seconds (required) |
| `-wrapper` | `full` | `full` for the logic's wrapper, `mash` for `benches/mash2_cosim.sv` |
| `-resets` | `{0 0 50e-9 1}` | rst_n as time and level pairs |
| `-writes` | none | register writes `{time address data}`, each put on the bus at the next falling `reg_clk` edge and held one cycle |
| `-reg_period` | 20e-9 | `reg_clk` period |
| `-reference` | `{0 end}` | start and stop pairs of the times in which the 100 MHz reference runs; it is cut only in its low half |
| `-ref_delay` | 5e-9 | first reference edge |
| `-fine_from` | 1 | time from which `out` is resolved |
| `-interp` | 0 | when above 0, every vector is saved on a grid of this step instead of at every time point, for long runs |
| `-plusargs` | none | more `sim_args` for the wrapper |
| `-saves` | none | vectors saved beside the default ones |
| `-word`, `-band`, `-vc`, `-icp`, `-pfd_start` | 24.37, 0, required, 1, 0 | the modulator's run: the preset word, fixed controls, the start vc and when the detector is enabled |
| `-corner` | none | with `mash`: detector, pump, filter, bandgap and regulator as transistors from `spicerun::corner` |

Every run saves `v(ref)`, `v(fdiv)`, `v(vc)` and `v(cycles)` (the oscillator's phase in
cycles), `v(out)` once resolved, and with the logic's wrapper also `v(vdd27)`, `v(pg)`,
`v(locked)`, `v(lor)`, `v(cal_fail)`, `v(ldo_en)`, `v(pfd_en)`, `v(b3)`..`v(b0)`, `v(hold1)` and
`v(hold0)`. The modulus (`v(n4)`..`v(n0)`) and the read data (`v(rdata15)`..`v(rdata0)`) reach
analog nodes only when saved, because they change every cycle. The modulus of each cycle can
also be read from `v(cycles)` between fdiv edges.

The wrapper's module is `logic_cosim`, with these ports in this order:

| Direction | Ports |
|---|---|
| input | `rst_n`, `ref`, `fdiv`, `wclk`, `pg`, `up`, `dn`, `reg_clk`, `reg_we`, `reg_addr[2:0]`, `reg_wdata[15:0]` |
| output | `ldo_en`, `pfd_en`, `band[3:0]`, `icp[1:0]`, `hold[1:0]`, `n[4:0]`, `locked`, `lor`, `cal_fail`, `reg_rdata[15:0]` |

`d_cosim` holds rst_n low from time zero, which gives the wrapper's flops no edge, so the
wrapper must reset itself on a pulse of its own at the start, as `benches/mash2_cosim.sv` does.
ngspice allows one Icarus co-simulation a run.

The logic's outputs reach the deck 1.25 transient steps (`.tran` step) after the logic sets
them. `d_cosim` loses an output change that it has to send back through a shortened time step,
which happened to `lor` at ff and W = 20.0 with 100 ps. The divider reads the modulus about one
divider cycle after fdiv, so the longer delay does not move any count. The modulator's wrapper
keeps 100 ps. In its ten-cycle run every count is checked and the moduli are compared with the
transistors', so a lost modulus there fails the bench; the settling run has no such check.
