# Behavioural stand-ins

Every analog block has a behavioural stand-in with exactly the ports of its transistor
version, so the loop can be closed on stand-ins first and each block swapped for transistors
one at a time. The stand-ins are the subcircuits `<block>_bhv` in `blocks_bhv.sp`. The
oscillator core is the Verilog-A module `vco_table` in `vco.va`, built by OpenVAF.

| Subcircuit | Behaviour |
|---|---|
| `vco_bhv` | phase integrator, f = 1.55 GHz + 125 MHz x band + 500 MHz/V x (vc - 0.35 V); band from b3..b0 read against vdd12/2; op and on a smooth differential wave, 300 mV single-ended swing about 1.5 V; draws 8 mA from vdd27; ib_dac and ib_v2i sink their 10 uA into 70 kOhm |
| `vco_buf_bhv` | CMOS level of ip - in behind 150 Ohm |
| `prescaler_bhv` | divides by 4, pout high for 2 input periods; step high at the fourth input edge of a pout cycle stretches that cycle to 5 input periods |
| `divider_bhv` | divides pout by 4 + P (P = n3 n2), step high for the first k (k = n1 n0) pout periods of a cycle, n loaded at the cycle boundary, fdiv high for the first two pout periods, wclk = pout/2 |
| `pfd_bhv` | tri-state, reset delay 150 ps, en low holds it reset |
| `cp_bhv` | 75, 100, 112 or 125 uA for icp1 icp0 = 00, 01, 10, 11, soft compliance 0.1 V from either rail; hold1 hold0 = 01, 10, 11 pull vc through 1 kOhm to 0.35 V, vdd12/2 and vdd12 - 0.35 V |
| `ldo_bhv` | 2.7 V x vbg/1.2 V while en is high, 0.3 Ohm out, load current drawn from vdd33 plus 250 uA; pg high above 2.55 V |
| `bandgap_bhv` | vbg 1.2 V behind 1 kOhm, four 10 uA sources from vdd33 |

The digital stand-ins are XSPICE gates and flip-flops with every delay written in ps.
An `adc_bridge` switches at the first time point past its threshold, so every edge that enters
the XSPICE logic can move by up to one time step (8 ps at 2.44 GHz and 50 steps a cycle).
ngspice allows one Icarus co-simulation a run, and the modulator takes it, so no stand-in uses
`d_cosim`.

## Loop deck

`loop_bhv.sp` closes the loop on the stand-ins with the filter of kit devices (`analog/lpf.sp`),
a 100 MHz reference through a kit buffer and the modulator co-simulated in Icarus. `run_loop.tcl` builds the oscillator and the modulator,
writes the deck with whole paths, runs ngspice with one thread and prints the detector phase
error t_fb - t_ref of every reference cycle.

    tclsh model/run_loop.tcl ?--word 24.37? ?--dir build/loop_bhv? ?--cycles 40? ?--judged 8?
        ?--error 1e-9? ?--transistor {cp pfd ...}? ?--mash auto|rtl|own?

The run starts near lock. Band and vc come from the stand-in's band table, the modulator
starts from its preset state, and a short pilot run without the detector places the first
compared reference edge 1 ns ahead of the divider edge. Outside signoff the models are those of
the typical corner, loaded by the same `.lib` lines as signoff's header. Under signoff the
script takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`.

| Figure | Meaning |
|---|---|
| `phase_err_max_ps` | largest magnitude of t_fb - t_ref over the last 8 reference cycles |
| `fdiv_period_error_ppm` | mean divider period over the last 8 cycles against 10 ns |
| `power_mw` | vdd33 and vdd12 power over the last 8 cycles |
| `cpu_s` | CPU time of the closed-loop run |

The modulator is `benches/mash2_cosim.sv` around `rtl/mash2.sv` when it exists and the word
is 24.37 (the wrapper holds that word). Otherwise `mash_bhv.v`, an unpipelined MASH 1-1 with
21-bit accumulators and the same forced lsb, stands in for it.

## Swapping a block

Each block is one instance line in `loop_bhv.sp` that ends in `<block>_bhv`. To take a block
as transistors, end the line in `<block>` and include its files. `--transistor` does both.

| Block | Files |
|---|---|
| `vco` | `analog/ring.sp`, `replica.sp`, `band_dac.sp`, `v2i.sp`, `vco.sp` |
| `divider` | `analog/div23.sp`, `divctl.sp`, `divider.sp` |
| any other | `analog/<block>.sp` |

Under signoff the leaves come from `$SIGNOFF_NETLIST` and only the levels `vco.sp` and
`divider.sp` are included. The band table holds for the stand-in only, so a transistor
oscillator needs its own band and vc (`--band`, `--vc`), and the script starts its ring with a
0.5 mA, 100 ps pulse drawn from `op`.

In a deck built around `analog/ortus.sp`, which names the transistor blocks, a stand-in takes
a block's place through a subcircuit of the block's name placed before the transistor netlist:

    .include model/blocks_bhv.sp
    .subckt cp vdd12 vss up upb dn dnb ib icp1 icp0 hold1 hold0 vc
    xstand_in vdd12 vss up upb dn dnb ib icp1 icp0 hold1 hold0 vc cp_bhv
    .ends cp

ngspice keeps the first definition of a subcircuit and warns of the later one
("redefinition of .subckt cp, ignored"). The oscillator stand-in also needs its compiled model
in `.spiceinit`, and `.ic` lines on nodes inside the transistor ring must go.

## Building the oscillator

    openvaf model/vco.va -o build/model/vco.osdi

ngspice loads it from `.spiceinit` with `osdi <path>/vco.osdi`, or in a signoff configuration
through `[spice] osdi = ["build/model/vco.osdi"]`. Only continuous expressions and `idt` are
used, because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` but
ngspice runs them wrongly. The phase is `idt(freq, 0) + phase0`, since the initial condition of
`idt` is not applied in the transient here.
