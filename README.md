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

Every figure below names the run that made it. *Schematic* means hand-written transistor
netlists with estimated wire loads; nothing has been extracted yet.

| Row | Limit | Figure | Source |
|---|---|---|---|
| loop_lock_typical | <= 1000 ps | see `signoff/pending` and CI | schematic, `loop` bench at tt |
| power | <= 120 mW | see CI | schematic, `loop` bench at tt |

## Use

A fresh clone needs two commands:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | runs the transistor loop at one corner (tt, ss or ff) through `signoff sim` and plots its lock transient into `doc/plots/` |
| `make test` | runs `signoff run` on every configuration in `signoff/`, the measurement code's tests and the modulator bench, and prints `signoff/pending` |

Both need the tool `signoff`, the project's sign-off command, installed on the machine beside
ngspice 45, Icarus Verilog, Tcl 8.6 and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` checks for
them and installs the Debian packages it can. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, each row with its reason.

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
| `doc/` | design review table, design failures, plots |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
