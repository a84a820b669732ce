# Ortus

Ortus is a fractional-N clock generator IP in IHP SG13G2. From a 100 MHz reference it
synthesises 2.0 to 2.8 GHz for an SoC's clock dividers. An HBT CML ring oscillator with 16
current bands runs from an on-chip 2.7 V regulator. Its tail current has a PTAT share, and its
tuning is relative (the V-to-I adds a share of the band current per volt), so the gain is
proportional to the frequency and K_vco/N hardly depends on the word. Its output is divided by a
phase-switching prescaler (two CML divide-by-2 stages, four quadrature phases, one glitch-free
90 degree step per prescaler cycle) and two CMOS 2/3 cells, so the moduli run from 16 to 31. A
pipelined second-order MASH modulator, clocked by the divided output, sets the modulus each
reference cycle. A tri-state detector, a cascoded charge pump with a servoed dummy branch and a
passive second-order filter close the loop at a 1.5 MHz bandwidth. The logic (`ortus_logic`)
starts the regulator, searches the band, detects lock and loss of reference, parks the
oscillator when the reference is lost, and holds the registers of `doc/registers.rst`.

```
              vdd33 ──► bandgap ──► ldo ──► vdd27
                          │ 10 uA biases
 ref ──► pfd ──► cp ──► lpf ──vc──► vco (v2i, band_dac, replica, ring) ──► vco_buf ──► out
          ▲                                   │ op/on
          │                                   ▼
          └── fdiv ◄── divider (divctl, 2 x div23) ◄── pout ── prescaler (/2, /2, 4:1 phase mux)
                 │            ▲ n[4:0]                                 ▲ step
                 └──► ortus_logic (mash2, seq, fcount, lockdet, lordet, regs)
```

## Results

Every figure below is from the schematic (hand-written transistor netlists with estimated wire
loads), from the extracted prescaler, from the behavioural model fitted to the schematic, or
from the routed logic, as the Source column says. The rows are judged by `signoff run` on
`signoff/ortus.toml` and `signoff/prescaler.toml`, which CI repeats on every landing. Rows that
miss are listed in `signoff/pending` with their figures and the attempts made: `jitter`, and
`prescaler_pulse` of the drawn prescaler, which holds but is judged with undrawn bias, drive and
load blocks. `temp_hold` holds at every corner and supply, with less than the 1 % of room
wanted at ss and at ff on low supply (`signoff/pending`). The stretch rows
`jitter_stretch` and `frac_spur_stretch` miss and gate nothing.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| fout_low | <= 2.0 GHz | 1.4291 | 1.1321 | 1.7160 | `bands` | schematic, prescaler extracted |
| fout_high | >= 2.8 GHz | 4.2408 | 3.1925 | 5.2676 | `bands` | schematic, prescaler extracted |
| band_overlap | >= 25 % | 64.78 | 50.49 | 72.43 | `bands` | schematic, prescaler extracted |
| band_overlap_mismatch | >= 25 %, 10 samples at tt | 45.29 (samples 45.29 to 68.45) | | | `bands` | schematic, prescaler extracted |
| temp_hold (project) | >= 0 % | 1.580 (2.742 at 1.20 V) | 0.610 | 0.420 (3.109 at 1.26 V) | `bands`, tables at -40 and 125 C, at tt and ff also at vdd12 1.14 V | schematic, prescaler extracted |
| static_phase_error | within +-200 ps | 9.246 | 15.918 | 11.211 | `pfdcp` | schematic |
| static_phase_error_mismatch | within +-200 ps, mean and 3 sigma of 20 | -41.45 to 60.64 | -44.69 to 80.17 | -21.02 to 48.51 | `pfdcp` | schematic |
| pfd_reset (project) | >= 150 ps | 299.8 | 429.4 | 212.4 | `pfdcp` | schematic |
| pump_hold (project) | <= 15 mV | 6.11 | 8.14 | 5.02 | `pfdcp` | schematic |
| ref_spur | <= -35 dBc | -85.92 | -89.10 | -87.32 | `spur` | schematic, prescaler extracted |
| prescaler_pulse | >= 1 period | 1.749 | 1.794 | 1.602 | `prescaler` | prescaler extracted, other blocks schematic |
| prescaler_pulse, `signoff/prescaler.toml` | >= 1 period | 1.749 | 1.794 | 1.602 | `prescaler` | prescaler extracted, other blocks schematic |
| prescaler_step_count (project) | 0 cycles | 0 | 0 | 0 | `prescaler` | prescaler extracted |
| prescaler_vce (project) | <= 1.4 V | 1.140 | 1.146 | 1.091 | `prescaler` | prescaler extracted |
| divider_count (project) | 0 cycles | 0 | 0 | 0 | `prescaler_count` | prescaler extracted |
| pump_model (project) | <= 10 % | 6.67 | 3.46 | 5.35 | `model`, charge trains | schematic and model |
| phase_margin | >= 55 deg, worst word and pump code | 55.22 | 55.75 | 55.64 | `model` | model |
| bandwidth | 1.35 to 1.65 MHz at tt | 1.502 | | | `model` | model |
| lock_time | <= 30 us | 14.08 | 14.72 | 21.76 | `model` | model |
| lor_flag | <= 16 periods | 7.0 | 6.8 | 7.2 | `model` | model |
| lor_park_pulse | >= 150 ps | 204.8 | 202.7 | 181.3 | `model` | model |
| frac_spur_stretch | <= -40 dBc at tt (stretch) | -29.75 | | | `fracspur` | model |
| jitter | <= 15 ps at tt | 29.32 | | | `budget` | schematic, prescaler extracted, an estimate |
| jitter_stretch | <= 10 ps at tt (stretch) | 29.32 | | | `budget` | schematic, prescaler extracted, an estimate |
| loop_lock_typical, loop_lock | <= 1000 ps | 670.1 | 757.1 | 595.3 | `loop`, settling run | model oscillator and dividers, other blocks schematic |
| loop_count | 0 cycles | 0 | 0 | 0 | `loop`, ten cycles | schematic, prescaler extracted |
| loop_correction | >= 0 % | 48.8 | 30.2 | 61.5 | `loop`, ten cycles | schematic, prescaler extracted |
| model_agreement | <= 20 % | 2.41 | 2.94 | 2.08 | `loop`, ten cycles against the model | schematic and model |
| power | <= 120 mW at tt | 59.82 | | | `loop`, W = 28.0 | schematic, prescaler extracted, routed logic |
| logic_bench | 0 failed checks | 0 | | | `logic` | RTL and model |
| lor_flag_logic | <= 16 periods | 13.0 | | | `logic` | RTL |
| logic_setup | >= 0 ns, slow and fast Liberty | 0.1062 | | | `flow` | routed logic |
| logic_hold | >= 0 ns, slow and fast Liberty | 0.0948 | | | `flow` | routed logic |
| logic_route | 0 violations | 0 | | | `flow` | routed logic |

The figures come from the clean-clone CI run of commit 7ea6541 (SIGNOFF OPEN on both
configurations, the four planted faults caught), read from the table and values that `signoff`
left in `build/signoff/ortus/spec/` and `build/signoff/prescaler/spec/` and from each run's log.
The clean-clone CI run of commit 165a77e, which changed no circuit, gave the same table.
The run of commit 6aedf4a before it gave the same figures, but for `lor_flag_logic` (13.35
periods), and failed its last step, the comparison of the logic bench sets with bench `model`,
by `osc_duty_slope` at ff (5.1 % against 5 %), because the matched layout loads the ring a
little differently. Commit 7ea6541 holds the sets fitted again on that run's model. In the run
of commit 7ea6541 `signoff` gives the drawn prescaler an area of 2.777e5 um2 and 3,720 fF of extracted wiring capacitance. The rows that the specification judges on the drawn prescaler
(`fout_low`, `fout_high`, `band_overlap`, `band_overlap_mismatch` and `prescaler_pulse`) are
simulated with its extracted netlist and the other blocks as schematics.

Bench `bands` judges `temp_hold` band by band. For every word from 20.0 to 28.0 it takes the
band that the search picks from the table at the middle of vc at one of -40 and 125 C, with one
count of slack, and the room that band leaves to its own edges at the other temperature, at the
corner's vdd12 and, at tt and ff, also at 1.14 V. The drift of every band is printed beside it
and no longer counted. The search counts 8 W fdiv edges in 8 N_s reference periods, so one
count is 12.5 MHz. With the former 25 MHz count the hold read -0.010 % at ss and -0.015 % at ff
on low supply (Design failures, Oscillator), and the finer count costs up to 5.6 us of search,
which brings `lock_time` at ff from 17.92 to 21.76 us (bench `model`, model, in the clean-clone
CI runs of commits 956fb22 and 7ea6541).

Both prescaler benches drive the prescaler from the ring itself, biased from the bandgap,
supplied by the regulator and loaded by `vco_buf`, tuned at the corner to within 1 % of 2.0,
3.1, 1.2 and 4.5 GHz, and judge pulses and counts in periods of the frequency measured in the
run. Where the ring can't reach a count frequency at a corner, a sine at the levels of its last
stage at the nearer end drives the ring's own output followers. With the ring's drive at band 0
the first divide-by-two miscounted, so its hold-side clock devices have two emitters (Design
failures, Prescaler).

`lock_time` follows the specification's rule (the later of `locked` rising and the end of the
first 64-period window from which every later window lies within 100 ppm), from reset release
with the regulator's start and the band search included. The model's oscillator takes vc
through two poles fitted on a 50 mV step of the ring's control, because the ring's frequency
follows vc with a mean delay of 5 to 10 ns, and the phase margin counts that delay beside the
detector's half period. The pump model carries the servoed dummy node, the pump's output
capacitance and the servo measured at five control voltages, and it is judged against the
transistor pump on trains to 3.5 ns of both signs at the control voltages where 20.0, 24.37 and
28.0 lock (`pump_model`). The curves are drawn in `doc/plots/pump_charge.png` by
`scripts/plot_charge.tcl`.

![Net pump charge per reference cycle against offset](doc/plots/pump_charge.png)

Bench `spur` forms the reference spur by narrowband FM, 20 log10(K_vco A / 2 f_ref), from the
fundamental A of the detector and pump's lock ripple at vc mid and the oscillator's gain over
100 mV about each word's lock vc, at the worst of 20.0, 24.37 and 28.0. Bench `fracspur` reads
the fractional spurs from the spectrum of the output phase of the model, with the modulator
co-simulated, and `make sweep-frac` runs the long sweep (doc/fracspur.rst). The second-order
modulator's spurs near integer words stand about 10 dB above the stretch goal.

The noise budget (doc/noise.rst) is an estimate from simulated sensitivities and device noise.
It was dominated by the bandgap's current noise, which reached the ring's tails unfiltered
through the band DAC and peaks near the loop's crossover. RC filters on the band DAC's and the
V-to-I's bias brought the estimate from 85.96 to 29.31 ps at tt against 15, and the band DAC's
own mirrors and the replica now lead. A third attempt reached 24.30 ps but moved `temp_hold`
and was taken out, as the pending list records.

The logic goes from its SystemVerilog to a routed GDS through the kit's stock OpenROAD flow, run
by `scripts/flow.tcl` as bench `flow`, which repairs timing at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate and then times the routed netlist with its
extracted parasitics in OpenSTA at each corner alone. Every clock is constrained at its fastest
rate (`ref` 10 ns, `fdiv` 3.571 ns for 4.48 GHz over 16, `wclk` 1.786 ns, `reg_clk` 20 ns). Each
crossing's data path is bounded by `set_max_delay` without a hold check. `logic_route` counts
the detailed router's last pass and the markers of the kit's KLayout deck (main rules, without
density) in the final GDS. The routed logic has 3,381 cells in 69,277 um2 and
draws 9.028 mW at typical Liberty with the clocks and activity that the power row uses
(bench `flow` in the clean-clone CI run of commit 7ea6541, equal to what `make flow` wrote).

The prescaler is drawn by script and passes the kit's DRC deck and netgen LVS in its own
configuration (doc/layout.rst). Every bench of `signoff/ortus.toml` that holds the prescaler
(`bands`, `prescaler`, `prescaler_count`, `model`, `loop`, `spur`, `fracspur` and `budget`)
simulates its extracted netlist, with the other blocks as schematics. Drawn, it first counted six
stepped cycles wrong at ss, each step a cycle late, so its step input took x4 buffers and a pair
at twice the current into half the load (Design failures, Prescaler).

`make datasheet` writes a datasheet (`doc/datasheet.rst`) from the last sign-off run: every row
with its min, typ and max over the corners and samples, its run and its source, the pins of the
analog top and the logic, the register table, the tuning curves, the committed plots and the open
items. The port lists are read from `analog/ortus.sp` and `rtl/ortus_logic.sv`, and every port
must have its description in `doc/pins.csv`, and every description its port. The register table
is taken from the register manual (Registers, Register table) and checked against the read port
of `rtl/regs.sv`. None is committed yet (`signoff/pending`).

### Loop runs

The transistor loop costs about 65 CPU minutes a corner for 40 reference cycles, so CI judges
the loop by two shorter runs of bench `loop` in its place, and the 40-cycle loop runs outside CI
by `make loop`.

| Run | What it is | Rows |
|---|---|---|
| settling | 40 reference cycles at W = 24.37 from a 3 ns start, oscillator and dividers from the model fitted at the corner, bandgap, regulator, detector, pump and filter as transistors | `loop_lock_typical`, `loop_lock` |
| ten cycles | 10 reference cycles on transistors alone from the same start, with the model started the same way beside it | `loop_count`, `loop_correction`, `model_agreement` |
| W = 28.0 | a short locked run on transistors at tt, plus the logic's power | `power` |
| 40 cycles | `make loop CORNER=...`, the whole transistor loop, outside CI | recorded below |

The 40-cycle runs below are `make loop` on the schematic, each named by the commit it ran on.
Each starts 3 ns late at W = 24.37 and prints the largest error over the last 8 cycles, the
count check over every whole divider cycle, the correction and the power at 24.37.

| Corner | Commit | Start | Last 8 cycles | Count errors | Correction | Power at 24.37 | CPU |
|---|---|---|---|---|---|---|---|
| tt | 72fdfef | band 7, vc 0.666 V | 560.7 ps | 0 | 48.0 % | 47.92 mW | 57.4 min |
| ss | 72fdfef | band 11, vc 0.672 V | 536.4 ps | 0 | 29.1 % | 46.90 mW | 50.3 min |
| ff | 1292eb7 | band 4, vc 0.653 V | 555.9 ps | 0 | 61.5 % | 49.79 mW | 67.5 min |

The ff run is on circuits that differ from the others' only in the pump's hold string, which
is off while the loop runs. All three predate the ring tails, the replica tail and the
bandgap's PTAT copy built from separate instances (commit ea8b685), on which bench `loop` in CI
runs. The ss run became possible once every loop deck started forced (see
Design failures, Closed loop). The plot of each run is in `doc/plots/`.

![Lock transient at tt](doc/plots/loop_tt.png)

![Lock transient at ff](doc/plots/loop_ff.png)

![Lock transient at ss](doc/plots/loop_ss.png)

Bench `loop` was also run once outside CI at tt from a start with fdiv leading by 3 ns
(`tclsh benches/model.tcl --loop --start_error -3e-9` on branch commit 53ba05f, which differs
from commit 61cf41c in the loop library's KLU solver and the oscillator deck's bias diode),
with the model's pump carrying the free dummy node. The ten transistor cycles counted every
modulus (0 errors), removed 62.9 % of the start error, and agreed with the model within
7.80 % (`model_agreement`), against 6.78 % from the 3 ns late start on the same branch. That run
was stopped before its power run.

Two more runs were made once outside CI on the behavioural model, with the parameter sets
that bench `model` fitted at the corner on commit 30bb0ab: at tt and W = 24.0 the loop locked
in 10.24 us (window errors +633, +84.0, +17.2 and +0.1 ppm), and at ff and W = 20.0 it locked
on band 1 in 8.96 us. The margin at the lowest pump code and W = 28.0 is part of
`model.pm_deg` in CI.

The power row adds two parts. The transistor part is the mean power from both supplies,
regulator loss included, over whole reference cycles of the locked run at W = 28.0. The logic's
part is the routed logic's power at typical Liberty with its clocks at their rates, which
`make flow` writes to `rtl/routed_power.txt`. Bench `loop` reads it from there, because a bench
can't read another's results, and bench `flow` fails when its own run gives another figure.
The synthesised netlist without wires (`make logic-power`, 2496 cells, 717 flip-flops,
53,617 um2) gives 5.259 mW (bench `loop` in the clean-clone CI run of commit 956fb22), which
the row added before the flow was routed.

### Bias start-up

The band DAC's and the V-to-I's mirror gates take their bias through 270 kOhm and 15 pF, which
the bandgap charges from vdd33 whether or not the regulator is enabled. Bench `bias_start` of
`benches/design.toml` ramps both supplies from 0 V to the corner's values in 1 us and measures
both output currents against their final values, with the regulator carrying the oscillator's
current, band 8 and vc held at 0.6 V. It runs twice, with `rst_n` (and with it `ldo_en`)
rising at the end of the ramp and 60 us later. The first search window is taken to open 1.5 us
after pg. The prescaler's current is not on the regulator in this run, and 10 ohm across the
ring's first stage keeps the ring from starting, so that it draws its tail current at a long
time step. The bench prints its figures and judges none. They are from the schematic, run by
`signoff sim benches/design.toml bias_start --corner C` at tt, ss and ff and by
`signoff sim benches/crossings.toml bias_start --corner C` at the two crossings of temperature,
on commit 907b93b.

| Corner | `rst_n` at the ramp's end: within 0.5 % after the ramp, band DAC, V-to-I | error at the first search window, band DAC, V-to-I | `rst_n` 60 us later: within 0.5 % after `rst_n`, band DAC, V-to-I | error at the first search window, band DAC, V-to-I | vdd27 at that window |
|---|---|---|---|---|---|
| tt | 33.9 us, 22.8 us | -99.99 %, -100.00 % | 10.7 us, 4.6 us | +1.63 %, -0.66 % | -18.5 mV |
| ss (125 C) | 36.0 us, 23.7 us | -98.66 %, -100.00 % | 9.7 us, 4.6 us | +1.09 %, -0.54 % | -22.2 mV |
| ff (-40 C) | 27.3 us, 16.5 us | -100.00 %, -100.00 % | 9.5 us, 4.5 us | +2.19 %, -0.66 % | -11.3 mV |
| ss at -40 C (ss cold) | 55.9 us, 29.5 us | -99.99 %, -100.00 % | 16.5 us, 7.1 us | +1.42 %, -1.10 % | -35.2 mV |
| ff at 125 C, low supply (ff hot) | 17.7 us, 13.3 us | -86.75 %, -51.21 % | 5.6 us, 2.7 us | +1.26 %, -0.33 % | -4.8 mV |

With `rst_n` at the end of the ramp the search would count on an oscillator without most of its
tail current, which is why the datasheet asks for `rst_n` to stay low until vdd33 has been
within its range for 60 us, the 55.9 us of ss cold rounded up. Held that long, the bias has
settled from vdd33, but the regulator's own start still moves the band DAC's current up by 1.1
to 2.2 % at the first search window, and the band search's first windows count on that bias
(`signoff/pending`).

### Time

The clean-clone CI run of commit 165a77e was made on all eight cores of this machine with
nothing else running, and with HOME empty (`env -i`, keeping only PATH and the kit's and flow's
variables). It took 37.5 minutes of wall time and 197.5 CPU minutes (195.8 user and 1.7
system, `time bash .ci/run`). The `spec` check of `signoff/ortus.toml` took 1646 s and its
three planted faults 262 s, and the `spec` check of `signoff/prescaler.toml` took 318 s. That is
within the 70 minutes wanted on eight cores and the plan's 200 CPU minutes, but above the
plan's aim of 30 minutes and the project's aim of 150 CPU minutes (`signoff/pending`). The run
of commit 7ea6541, whose CI simulates the same decks, took 32.0 minutes and 170.6 CPU minutes
the same way. The cause of the difference was not traced. The run
of commit 956fb22, before the matched layout and the finer band search, took 34.3 minutes and
181.1 CPU minutes the same way. The run
of commit 0fc461e, whose benches simulated the prescaler's schematic, took 28.3 minutes and
147.3 CPU minutes the same way. No run on two cores was made this round. The last one, of commit
5b79e69 before the flow, budget, spur and layout benches, took 112.2 minutes of wall time and
215.5 CPU minutes on two cores (212.8 user and 2.8 system, `taskset -c 0,1`, so that `signoff`
ran two jobs at a time), and the CPU seconds below are from that run. The 8-core run of commit
016e497 before that round's cuts took 301.2 CPU minutes, where each ngspice ran slower on a
full machine (bench `loop`'s ten-cycle deck took 0.77 to 0.81 of its time in `signoff sim`
runs at tt, ss and ff on branch cmodel with at most two other runs beside it), so the figures
of different runs are not a like-for-like measure of the changes. Side by side under the same
load a `bands` mismatch sample took 4 % less CPU and the transistor pump trains 31 % less.

| Bench | tt | ss | ff | Samples | Source |
|---|---|---|---|---|---|
| `bands` | 982 | 612 | 629 | 10 at tt, 1567 together | the run folders' file times |
| `pfdcp` | 45 | 51 | 50 | 20 a corner, 511, 519 and 423 together at tt, ss and ff | the run folders' file times |
| `prescaler` | 405 | 377 | 319 | | the run folders' file times |
| `prescaler_count` | 168 | 235 | 244 | | the run folders' file times |
| `model` | 368 | 425 | 464 | | the bench's own count |
| `loop` | 1266 | 995 | 1286 | | the bench's own count |
| `logic` | 305 | | | | the closed-loop cases' ngspice runs alone |

The figures are CPU seconds, all from that run. With two jobs on two cores each run had a core
of its own, so a run's file times stand close to its CPU time. The planted faults run bench
`model` at tt (462 CPU s in that run) and the logic bench's Icarus cases on a clean and on a
patched copy (about 20 s each). The mismatch samples
of `bands` and `pfdcp` take about 50 CPU minutes together, and bench `loop` at three corners
about 59.

The cuts of the round of commit 5b79e69, each measured against runs of the code before it, with every printed
figure within its numerical noise:

- `bands`: a hot operating point that fails steps gmin from zero again with at most 20 and then
  15 iterations a step before it falls back on the probe's nodesets, decks that start from
  nodesets run on KLU in one gmin step, and the probes no longer step the same operating point
  for each ac run. Mismatch sample 1 took 176.6 CPU s against 183.9 (the bench run by hand
with `signoff`'s environment, old and new code side by side, branch cbands).
- `pfdcp`: at 125 C the runs skip the nodeset, from which no point converges there, and go
  straight to gmin stepping. At ss a nominal run and two samples took 104.9 CPU s against
  126.7 (`signoff sim --samples 2`, branch cblocks).
- `prescaler`: a run that stalls at 10 ps steps tries 7 ps before 5 ps, which the 2.0 GHz run at
  tt needs.
- `model` and `loop`: the transistor pump trains take a 100 ps step bound (31 % less), bench
  `loop`'s fit of its start band takes its frequency ranges from the start's gain (20 % less on
  that deck; both decks at tt, old and new side by side, branch cmodel), and a point of an oscillator deck that stops runs again alone.
- The planted logic fault runs the logic bench's Icarus cases (`tclsh tb/logic.tcl edges`), not
  the whole bench with its closed-loop cases, about 8 CPU minutes less.

Earlier rounds put KLU on the whole-loop, divider and zero-start `bands` decks, and started the
detector and pump runs, the later loop decks and the `bands` points from operating points
already found.

## Prescaler layout

The prescaler is drawn by `scripts/prescaler_layout.tcl` in Magic from the kit's npn13G2 cells,
rsil, rppd and MIM devices and standard cells (doc/layout.rst, `doc/plots/prescaler_layout.png`).
Its devices stand in five rows, each below a channel of metal3 tracks, in 484.0 x 573.8 um
(0.278 mm2, as drawn and extracted on commit 7402acd). The rows hold, from the bottom, the
bias and the first divide by two, the second divide by two and the phase select, the select
levels, the phase mux and the clock gate, the target code and the step input, and the CML to
CMOS stage. Each latch is a mirrored group, with its loads at the outsides, its data and hold
pairs next, and its clock pair and tail emitters in the middle. Followers and their pull-downs
are mirrored pairs too. The two sides of each pair run over tracks of one span, and the four
phases reach the mux at one length between vss shields (51.6 to 52.6 fF). The supplies are
sized for their current at 125 C, and every HBT's substrate ring is tied to vss. Four pairs
and the lv pair's gates are still more than 5 % apart (`signoff/pending`).

![Prescaler layout](doc/plots/prescaler_layout.png)

## Use

| Command | What it does |
|---|---|
| `make test` | runs `signoff run` on every configuration in `signoff/`, the measurement code's tests, the modulator bench and the logic's synthesis checks, and prints `signoff/pending` |
| `make loop CORNER=tt` | runs the 40-cycle transistor loop at one corner (tt, ss or ff) as bench `tloop` of `benches/design.toml` through `signoff sim`, and plots its control voltage and phase error into `doc/plots/`; it takes about 70 CPU minutes |
| `make model CORNER=ff` | runs bench `model` at one corner: block runs, fit, margin, start-up and loss of reference on the behavioural model |
| `make budget` | runs bench `budget` at tt, draws `doc/plots/phase_noise_tt.png` and prints the noise budget (`doc/noise.rst`); about 6 CPU minutes |
| `make sweep-frac` | runs the long fractional spur sweep on the model at tt, 22 words over 2048 reference cycles, and writes its table to `build/fracspur/sweep.rst` (`doc/fracspur.rst`); about 25 CPU minutes |
| `make logic` | runs the logic bench: the Icarus benches and the closed-loop cases on the model (`tclsh tb/logic.tcl edges` runs the Icarus benches alone) |
| `make flow` | takes the logic through the kit's stock OpenROAD flow into `build/flow` and prints its slack, violations, cells, area and routed power, which it writes to `rtl/routed_power.txt` for the power row (about 7 minutes on two cores; `NUM_CORES` limits the cores) |
| `make logic-power` | estimates the logic's power from its synthesised netlist |
| `make prescaler-layout` | draws the prescaler into `build/gds/prescaler.gds` by `scripts/prescaler_layout.tcl` in Magic, runs the kit's DRC deck, netgen LVS and the capacitance extraction of `signoff/prescaler.toml` on it, and prints its wiring capacitance (`doc/layout.rst`) |
| `make prescaler-plot` | draws `doc/plots/prescaler_layout.png` from the built GDS |
| `make datasheet` | writes `doc/datasheet.rst` and `doc/plots/tuning_curves.png` from the last sign-off run in `build/` (running `make test` first where there is none); `DATASHEET_RUN` names another run folder, and `RUN_COMMIT` the commit of the run |

Every target needs `signoff`, the project's sign-off command, installed on the machine beside
ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenSTA, OpenROAD with its stock flow under
`$FLOW_HOME`, KLayout 0.30.3 or later, Magic, Netgen, Tcl 8.6 and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, each row with its reason.

### Set-up

ngspice 45, OpenVAF, Yosys, OpenSTA, OpenROAD and its flow, KLayout, Magic, Netgen, `signoff`
and the PDK are taken as installed (Debian's KLayout is older than the kit's DRC deck needs).
Every make target that integrators type first runs `scripts/install.sh`, which installs the
Debian packages that the target uses when they are missing (tcl, tcllib, make, iverilog,
gnuplot-nox, python3 and python3-numpy, by `apt-get update` and `apt-get install`) and then
checks the target's other tools and the PDK. A tool that is installed but crashes when tried is
reported as a crash. It must run as root, or as a user whom sudo admits without a password, and
otherwise stops and prints the apt command to run as root. It is a shell script because it may
have to install Tcl itself. The Makefile gives every target a fresh HOME when HOME is empty or
not writable, as `.ci/run` does, because gnuplot's png terminal crashes without one. `.ci/run`
uses the same script, so a new user needs one command, for example `make loop CORNER=tt`. A new
set-up can be tried on four reference cycles, which run the same path and draw the same plot in
about 15 CPU minutes:

```
make loop CORNER=tt LOOP_CYCLES=4
```

This command was run once with HOME empty in a fresh clone of commit 2b62518 on a machine
without gnuplot: it installed gnuplot-nox, ran the four cycles with no count error and drew the
plot.

## Departures from the plan

The plan builds `pfd` from kit flip-flops and `divctl` from kit standard cells. Both are
hand-written transistor cells here, with the same ports: the detector's flip-flops have their
data tied high and weak keepers on both latch nodes (48 devices against 106), and the divider
control uses c2mos flip-flops whose masters compute the next state, with keepers on every latch
node (92 devices against 286). The transistor loop spent about 70 % of its CPU time in these
two blocks and the pump at 50 steps an oscillator cycle, and the hand-written cells keep the
detector's reset above 150 ps (`pfd_reset`) and the divider's counts at every corner
(`divider_count`, `prescaler_step_count`). The logic's co-simulated outputs still reach the
transistors through kit buffer cells.

The pump's dummy branch is a servo on the down master in place of the plan's follower, so that
up and down currents match at every control voltage (`static_phase_error_mismatch`).

In the logic, a word may be written as its two halves in either order, and the second write
checks and moves all 25 bits at once. While `lor` is set the oscillator takes the park band
straight from its register. Lock is not judged after `cal_fail`. The plan's rail case (vc at a
rail for 16 windows after closing) is detected without measuring vc, as 16 windows of 64
reference periods without lock, unless the loop had stayed locked for 64 windows in a row in
between (`doc/registers.rst`, Calibration failure).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, and the levels above (`vco`, `divider`, `ortus`) |
| `rtl/` | synthesisable SystemVerilog: the modulator and the logic |
| `tb/` | logic testbenches |
| `model/` | the behavioural model: OpenVAF oscillator, XSPICE divider and detector, pump, filter and regulator, and the deck builder |
| `benches/` | ngspice decks and Tcl command benches that `signoff` runs |
| `benches/design.toml` | the configuration of the benches that run outside CI: the 40-cycle loop and the design benches `ldo`, `vco_buf`, `divider` and `bias_start` |
| `benches/crossings.toml` | the crossing corners, run once outside CI (`doc/crossings.rst`) |
| `scripts/` | measurement code, the test runner, the loop library and plot scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table, design failures, crossings, registers, plots |
| `tests/` | tests of the measurement code with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
