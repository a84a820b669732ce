# Ortus

Ortus is a fractional-N clock generator IP in IHP SG13G2. From a 100 MHz reference it
synthesises 2.0 to 2.8 GHz for an SoC's clock dividers. An HBT CML ring oscillator with 16
current bands runs from an on-chip 2.7 V regulator. Its output is divided by a phase-switching
prescaler (two CML divide-by-2 stages, four quadrature phases, one glitch-free 90 degree step
per prescaler cycle) and two CMOS 2/3 cells, so the moduli run from 16 to 31. A pipelined
second-order MASH modulator in SystemVerilog, clocked by the divided output, sets the modulus
each reference cycle. A tri-state detector, a cascoded charge pump and a passive second-order
filter close the loop at a 1.5 MHz bandwidth.

```
              vdd33 ──► bandgap ──► ldo ──► vdd27
                          │ 10 uA biases
 ref ──► pfd ──► cp ──► lpf ──vc──► vco (v2i, band_dac, replica, ring) ──► vco_buf ──► out
          ▲                                   │ op/on
          │                                   ▼
          └── fdiv ◄── divider (divctl, 2 x div23) ◄── pout ── prescaler (/2, /2, 4:1 phase mux)
                 │            ▲ n[4:0]                                 ▲ step
                 └──► mash2 ──┘                                        └── divctl
```

## Results

Every figure below is from the schematic: hand-written transistor netlists with estimated wire
loads, nothing extracted yet. The block rows come from `signoff run signoff/ortus.toml`, which
CI repeats on every landing. The loop rows come from one run of `make loop CORNER=tt`, the bench
`tloop` of `benches/design.toml`, which took 66 CPU minutes (6 for the start search, 60 for the
40-cycle transient), so it runs outside CI.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| fout_low | <= 2.0 GHz | 1.514 | 1.074 | **2.079** | `bands` |
| fout_high | >= 2.8 GHz | 4.083 | 2.818 | 5.675 | `bands` |
| band_overlap | >= 25 % | 46.6 | 36.2 | 53.6 | `bands` |
| band_overlap_mismatch | >= 25 %, 10 samples at tt | 42.9 to 46.8 in 7 samples, **3 failed to run** | | | `bands` |
| static_phase_error | within +-200 ps | 46.8 | 72.7 | 44.9 | `pfdcp` |
| static_phase_error_mismatch | within +-200 ps, mean and 3 sigma of 20 | 157.2 | **216.9** | 142.8 | `pfdcp` |
| prescaler_pulse | >= 1 period | 1.852 | 1.891 | 1.740 | `prescaler` |
| loop_lock_typical | <= 1000 ps | 576.5 | | | `make loop`, 40 cycles |
| loop_count | 0 cycles | 0 | | | `make loop`, 40 cycles |
| loop_correction | >= 0 % | 56.0 | | | `make loop`, 40 cycles |

Bold figures miss their limit and are listed in `signoff/pending` with their reasons, as are
the rows whose bench is not built yet (model, logic, flow, noise budget, spurs). The loop at tt
started 3 ns late at band 4 and vc 0.568 V, 11 ppm from the word in the whole loop, and its error
crossed zero after about 15 reference cycles. In all 39 whole divider cycles the count of output
edges matched the modulus that the modulator set, and the modulus pins in the run's saved
waveform, checked afterwards, follow the MASH sequence from its preset. The 40-cycle bench also prints 47.2 mW from both supplies over the
last 8 cycles at 24.37; the power row itself is judged at 28.0 with the logic added.

![Lock transient at tt](doc/plots/loop_tt.png)

## Use

A fresh clone needs two commands:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | runs the 40-cycle transistor loop at one corner (tt, ss or ff) as bench `tloop` of `benches/design.toml` through `signoff sim`, and plots its control voltage and phase error into `doc/plots/`; it takes about an hour of CPU |
| `make test` | runs `signoff run` on every configuration in `signoff/`, the measurement code's tests and the modulator bench, and prints `signoff/pending` |

Both need the tool `signoff`, the project's sign-off command, installed on the machine beside
ngspice 45, Icarus Verilog, Tcl 8.6 and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` checks for
them and installs the Debian packages it can. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each row with its reason.

### Set-up

ngspice 45, `signoff` and the PDK are taken as installed. The Debian packages that the make
targets use are installed as root by

```
apt-get update
apt-get install -y tcl tcllib make iverilog gnuplot-nox
```

`make loop` checks for `signoff`, `ngspice`, `iverilog`, `vvp`, `tclsh`, gnuplot with its png
terminal and the PDK before it starts, and stops at once when one is missing. A new set-up can be
tried on four reference cycles, which run the same path and draw the same plot in about 14 CPU
minutes:

```
make loop CORNER=tt LOOP_CYCLES=4
```

The targets `make model`, `make budget`, `make logic`, `make datasheet`, `make sweep-frac` and
`make prescaler-layout` are not built yet. Each says so and exits non-zero.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, and the levels above (`vco`, `divider`, `ortus`) |
| `rtl/` | synthesisable SystemVerilog (`mash2`) |
| `tb/` | logic testbenches |
| `benches/` | ngspice decks and Tcl command benches that `signoff` runs |
| `model/` | behavioural stand-ins of the blocks, which seed the behavioural loop |
| `scripts/` | measurement code, the test runner and plot scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `benches/design.toml` | the configuration of the benches that run outside CI: the transistor loop and the design benches `ldo`, `vco_buf` and `divider` |
| `doc/` | design review table, design failures, plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
