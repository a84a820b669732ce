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
loads, nothing extracted yet) or from the behavioural model fitted to it, as the Source column
says. The rows are judged by `signoff run signoff/ortus.toml`, which CI repeats on every landing.
Every row that has a bench meets its limit except `temp_hold`, which misses at ss and at tt with
vdd12 5 % low. It is listed in `signoff/pending` with its figures and the attempts made, as are
the rows whose bench is not built yet (the logic's flow, the noise budget and the spurs).

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| fout_low | <= 2.0 GHz | 1.4306 | 1.1333 | 1.7171 | `bands` | schematic |
| fout_high | >= 2.8 GHz | 4.2378 | 3.1903 | 5.2652 | `bands` | schematic |
| band_overlap | >= 25 % | 64.77 | 50.49 | 72.39 | `bands` | schematic |
| band_overlap_mismatch | >= 25 %, 10 samples at tt | 50.91 (samples 50.91 to 71.47) | | | `bands` | schematic |
| temp_hold (project) | >= 0 % | -0.566 (0.283 at 1.20 V) | -2.300 | 0.303 | `bands`, tables at -40 and 125 C, at tt also at vdd12 1.14 V | schematic |
| static_phase_error | within +-200 ps | 9.246 | 15.918 | 11.211 | `pfdcp` | schematic |
| static_phase_error_mismatch | within +-200 ps, mean and 3 sigma of 20 | 60.64 | 80.17 | 48.51 | `pfdcp` | schematic |
| pfd_reset (project) | >= 150 ps | 299.8 | 429.4 | 212.4 | `pfdcp` | schematic |
| pump_hold (project) | <= 15 mV | 6.11 | 8.14 | 5.02 | `pfdcp` | schematic |
| prescaler_pulse | >= 1 period | 1.851 | 1.870 | 1.784 | `prescaler` | schematic |
| prescaler_step_count (project) | 0 cycles | 0 | 0 | 0 | `prescaler` | schematic |
| prescaler_vce (project) | <= 1.4 V | 1.099 | 1.121 | 1.094 | `prescaler` | schematic |
| divider_count (project) | 0 cycles | 0 | 0 | 0 | `prescaler_count` | schematic |
| pump_model (project) | <= 10 % | 2.54 | 0.64 | 2.86 | `model`, charge trains | schematic and model |
| phase_margin | >= 55 deg, worst word and pump code | 60.07 | 60.66 | 59.69 | `model` | model |
| bandwidth | 1.35 to 1.65 MHz at tt | 1.501 | | | `model` | model |
| lock_time | <= 30 us | 10.24 | 10.88 | 9.60 | `model` | model |
| lor_flag | <= 16 periods | 7.6 | 6.8 | 7.8 | `model` | model |
| lor_park_pulse | >= 150 ps | 204.8 | 202.6 | 181.2 | `model` | model |
| loop_lock_typical, loop_lock | <= 1000 ps | 633.7 | 630.1 | 591.0 | `loop`, settling run | model oscillator and dividers, other blocks schematic |
| loop_count | 0 cycles | 0 | 0 | 0 | `loop`, ten cycles | schematic |
| loop_correction | >= 0 % | 47.5 | 28.9 | 60.9 | `loop`, ten cycles | schematic |
| model_agreement | <= 20 % | 6.93 | 10.56 | 5.01 | `loop`, ten cycles against the model | schematic and model |
| power | <= 120 mW at tt | 55.84 | | | `loop`, W = 28.0 | schematic, logic estimated |
| logic_bench | 0 failed checks | 0 | | | `logic` | RTL and model |
| lor_flag_logic | <= 16 periods | 13.31 | | | `logic` | RTL |

The figures come from the clean-clone CI run of commit 5b79e69, in which both planted faults
were caught, read from the table and values that `signoff` left in `build/signoff/ortus/spec/`
and from each run's log (`build/signoff/ortus/spec/BENCH/CORNER/command.log`). Bench `bands`
judges `temp_hold` from band tables simulated at -40 and 125 C at the corner's process, searched
at one temperature and run at the other, and at tt also with vdd12 at 1.14 V. Its four cases at
tt read 0.283 and 1.720 % at 1.20 V and -0.566 and 0.601 % at 1.14 V (searched cold and run hot
first in each pair), at ss -2.300 and -0.500 %, and at ff 0.303 and 1.668 %. A band table in
which one point needed 1 GOhm node shunts to find its operating point is run again whole with
them, so no table mixes the two shunts. No table of this run needed them. Before the retries
from zero with shorter gmin steps, the tt low-supply table at 125 C ran at 1 GOhm and read
-0.767 % (Design failures, Oscillator).

`lock_time` follows the specification's rule (the later of `locked` rising and the end of the
first 64-period window from which every later window lies within 100 ppm), from reset release
with the regulator's start and the band search included. The pump's charge per cycle departs
from a straight line by up to 11.8, 7.02 and 18.4 % of its 1 ns charge at tt, ss and ff
(`model.pump_linearity_pct`, at -1.5 ns, where the servo's added down current has built up),
for the noise budget and the spur sweep to use. The servo's lag in the model is fitted on the
same trains, so `pump_model` is the fit's residual over the offsets it was fitted on, not a check
on other offsets. The curves are drawn in
`doc/plots/pump_charge.png` by `scripts/plot_charge.tcl`.

![Net pump charge per reference cycle against offset](doc/plots/pump_charge.png)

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
part is an estimate from its synthesised netlist at typical Liberty with the clocks at their
rates (`make logic-power`, 2496 cells, 717 flip-flops, 53,617 um2), without wires, until the
routed flow gives one.

### Time

The clean-clone CI run of commit 5b79e69 was made on two cores of this machine (`taskset -c
0,1`, so that `signoff` ran two jobs at a time) with nothing else running. It took 112.2 minutes
of wall time and 215.5 CPU minutes (212.8 user and 2.8 system, `time bash .ci/run`). Its `spec`
check took 104.0 minutes and its two planted faults 7.8. It fits the 120 minutes that a 2-core
machine has, but not the aim of 150 CPU minutes nor the 200 that leave that time some margin,
so `cost` stands in `signoff/pending`. The run of commit 016e497 before this round's changes
took 301.2 CPU minutes on all eight cores, where each ngspice runs slower (bench `loop`'s
ten-cycle deck, which this round leaves unchanged, took 0.77 to 0.81 of its time in that run in
`signoff sim` runs at tt, ss and ff on branch cmodel, with at most two other runs beside it), so the two figures are not a like-for-like measure of
the changes. Side by side under the same load a `bands` mismatch sample took 4 % less CPU
and the transistor pump trains 31 % less; the `bands` corners were not run side by side.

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
`model` at tt (462 CPU s in this run) and the logic bench's Icarus cases on a clean and on a
patched copy (about 20 s each). The mismatch samples
of `bands` and `pfdcp` take about 50 CPU minutes together, and bench `loop` at three corners
about 59.

This round's cuts, each measured against runs of the code before it, with every printed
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

## Use

| Command | What it does |
|---|---|
| `make test` | runs `signoff run` on every configuration in `signoff/`, the measurement code's tests, the modulator bench and the logic's synthesis checks, and prints `signoff/pending` |
| `make loop CORNER=tt` | runs the 40-cycle transistor loop at one corner (tt, ss or ff) as bench `tloop` of `benches/design.toml` through `signoff sim`, and plots its control voltage and phase error into `doc/plots/`; it takes about 70 CPU minutes |
| `make model CORNER=ff` | runs bench `model` at one corner: block runs, fit, margin, start-up and loss of reference on the behavioural model |
| `make budget` | runs bench `budget` at tt, draws `doc/plots/phase_noise_tt.png` and prints the noise budget (`doc/noise.rst`); about 6 CPU minutes |
| `make sweep-frac` | runs the long fractional spur sweep on the model at tt, 22 words over 2048 reference cycles, and writes its table to `build/fracspur/sweep.rst` (`doc/fracspur.rst`); about 25 CPU minutes |
| `make logic` | runs the logic bench: the Icarus benches and the closed-loop cases on the model (`tclsh tb/logic.tcl edges` runs the Icarus benches alone) |
| `make flow` | takes the logic through the kit's stock OpenROAD flow into `build/flow` and prints its slack, violations, cells, area and routed power (about 9 minutes on two cores; `NUM_CORES` limits the cores) |
| `make logic-power` | estimates the logic's power from its synthesised netlist |
| `make prescaler-layout` | PRESCALER_LAYOUT_USE |
| `make datasheet` | writes `doc/datasheet.rst` and `doc/plots/tuning_curves.png` from the last sign-off run in `build/` (running `make test` first where there is none); `RUN_COMMIT` names the commit of that run |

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
| `benches/design.toml` | the configuration of the benches that run outside CI: the 40-cycle loop and the design benches `ldo`, `vco_buf` and `divider` |
| `benches/crossings.toml` | the crossing corners, run once outside CI (`doc/crossings.rst`) |
| `scripts/` | measurement code, the test runner, the loop library and plot scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table, design failures, crossings, registers, plots |
| `tests/` | tests of the measurement code with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
