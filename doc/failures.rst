Design failures
===============

Each failure met while the loop, its model and its benches were built, with its cause and the
fix that went in. They are grouped by block. Runs were at tt unless a corner is named.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The ring latched and did not oscillate.
     - All three stages were non-inverting.
     - Stage 1's inputs are crossed.
   * - The ring ran at 5 to 20 GHz.
     - Node capacitance was far below the hand estimate.
     - 120 fF of cap_cmim across each stage's collectors.
   * - At ss, band 15 reached only 2.81 GHz and adjacent bands overlapped by 21 %.
     - The replica amplifier sat at its output floor with 60 um loads at 125 C.
     - Loads widened to 100 um.
   * - The swing was only 0.10 to 0.16 V.
     - An RC ring reaches only about 0.6 of its IR drop.
     - The replica holds the load drop at 0.45 V.
   * - A singular matrix at ff stopped the bands bench.
     - A cut-off V-to-I input starved its cascode when cold.
     - A 1 uA bleed in ``v2i``, and ``rshunt`` in the benches.
   * - The V-to-I input device had 44 mV across it at ff.
     - The cascode gate sat too low with bcs rhigh.
     - Cascode bias resistor raised from 90 to 120 kOhm.
   * - Adjacent bands overlapped by 26.7 % at ss.
     - The tuning span shrinks by a quarter at ss.
     - Tuning gain raised by 6.5 %.
   * - Under mismatch some frequency measures never settled.
     - HBT area mismatch moves the whole band plan by up to 25 %.
     - The bands bench sizes its run length from a first short run and measures after 5 cycles.
   * - Every point of the bands bench spent about 1100 Newton iterations on its operating
       point.
     - The seed nodesets held the band-code inputs and the DAC's switch nodes at the seed
       band's levels.
     - Those nodes are left out, so one seed serves every band.
   * - Above about 80 C a Newton pass from the nodesets ended in a NaN in the HBT's
       temperature limiting, even at the seed's own point.
     - Not found. It fails even from the exact solution of the same point, and gmin stepping
       from such seeds takes 1500 to 1700 iterations against about 1100 from zero.
     - Hot decks step gmin from zero.
   * - A first point that stopped broke the time window of every later point of its deck.
     - Its failed measure left the guess scale undefined.
     - The measures are preset and guarded, so the scale stays at 1.
   * - At ff and -40 C, band 0 at mid vc, the transient stopped on a collapsed time step in
       the prescaler's level-shifter HBT.
     - The HBT model's step control.
     - The point is run again at 1.5 and then 2 times finer steps.
   * - In mismatch samples 1, 2, 4 and 7 at tt the ring ran at about half its nominal frequency
       and the transients stopped on collapsed time steps.
     - The replica holds its load near saturation at the swing, so a ring tail about 1.25 times
       the current that the replica scales the load for saturates the ring's load, and the
       stage swings until its HBTs saturate. The kit's npn13G2 area mismatch is about 10 %
       sigma an instance whatever its emitter count, so one-instance tails spread that ratio
       from 0.75 to 1.43 over the ten samples. Emitter resistors were tried first, outside the
       bench, and moved the band plan.
     - Each ring tail is eight one-emitter instances, the replica runs at half a stage's
       current from four, and the bandgap's PTAT copy is five two-emitter instances. The ratio
       reads 0.94 to 1.17, and every sample gives a figure.
   * - After that change, operating points at 125 C failed by every stepping method at a few
       band codes (ss: bands 2, 5, 6, 7 and 9; tt: the band 12 probe).
     - Not found. Each ends in a NaN in the bandgap HBT's self-heating, and which codes fail
       moves with the node shunt.
     - A point that fails steps gmin from zero again with at most 20 and then 15 iterations a
       step (``itl2``), which of the points fail moving with that limit, then starts from the
       probe's nodesets, and only an operating point that fails there too takes 1 GOhm node
       shunts. A band table with one such point runs again whole at 1 GOhm, because at ff
       three points read 0.4 % lower with 1 GOhm than with 1 TOhm, and the bench fails if a
       table still mixes the two. ``itl2=20`` as the first attempt failed nearly every point at
       ss and moved the probes' latch states at 27 and -40 C, so it is a retry only.
   * - ``temp_hold`` at ss read -2.300 % when searched at -40 C and run at 125 C, on a bench
       that takes the window from the band edges at the far temperature.
     - At ss every band runs slower hot than cold (band 0 about -260 ppm/K), so the drift of
       4.0 % took more than the 1.71 % window at 125 C.
     - Not mended yet. A PTAT share 10 % steeper together with a larger rhigh share in the
       swing reference holds ss (+0.335 %) but breaks ff (-1.797 %), so the attempts stand in
       ``signoff/pending``.
   * - That bench stopped at tt in the clean-clone run of commit 61cf41c after its shunt
       rerun.
     - The rerun's loop variable was named ``table``, which overwrote the array of band tables
       built next. Its tt path at low supply had never run to its end.
     - The variable is renamed, and the rerun's grouping by band table is a procedure of its
       own with tests. The bench judges the hold at every corner again.
   * - With vdd12 5 % low at tt, ``temp_hold`` read -0.767 % searched at -40 C and run at
       125 C, where the review's hand estimate gave about +0.2 %.
     - vc then spans only 0.35 to 0.79 V, so the window at the bottom of band 6 when hot is
       2.059 % against a drift of 2.826 % in band 15.
     - Not mended yet. Modelled in the bench alone, a search hold level half a tap above the
       middle with a count twice as fine gives +0.070 % there, with the room above and below
       the word balanced. It stands in ``signoff/pending`` with the ss miss and the attempts.
   * - The low-supply table at 125 C of that run had been simulated whole at 1 GOhm, because
       band 11 found no operating point at 1 TOhm, and read about 0.2 % low against edges
       simulated at 1 TOhm.
     - The only retry before the shunts started from the probe's nodesets.
     - The retries from zero with a shorter gmin step converge at 1 TOhm, and the figure
       moved from -0.767 to -0.566 % (bench ``bands`` at tt, clean-clone CI run of commit
       5b79e69).
   * - A few cold points stopped on a collapsed time step under KLU where Sparse 1.3 had run
       through (ff band 2 at the bottom of vc and -40 C, sample 1 at 27 C).
     - A NaN in the HBT model during the transient, seen as a time step too small.
     - The point is run again at finer steps, which costs about 8 s and moved that point by
       up to 0.1 %, the trap method's step dependence.
   * - Bench ``model`` stopped at ss: band 15 at vc 0.79 V found no operating point for its
       transient through gmin and source stepping (``signoff sim`` at ss on commit 16c9159).
     - The only circuit change since the last run that passed was the prescaler's hold-side
       clock devices with two emitters (Prescaler, below). The deck skips the first Newton pass
       (``noopiter``), and stepping from zero failed there. Finer steps do not touch the
       operating point, so the bench's retry at finer steps could not help.
     - A point that finds no operating point runs again alone with the plain Newton pass before
       gmin stepping, which converges there with no warning. KLU converged too, but through a
       singular matrix inside gmin stepping, which fails a deck of that bench. More gmin or
       source steps still failed (that point's deck run alone in ngspice with five settings).
   * - At ss, mismatch sample 5 of ``bands`` found no operating point for band 4 at the low
       end at 125 C under every retry (``signoff sim --samples 5`` on commit 8d7604b).
     - The solver, not the circuit. Every retry ran on KLU (from zero at 20 and 15 iterations
       a gmin step, and from the probe's nodesets with 1 TOhm and 1 GOhm shunts) and each ended
       in the NaN in the HBT self-heating. Sparse 1.3 from zero found the operating point, with
       or without the Newton pass, and the point's edges come 0.849 ns apart, between band 3's
       0.901 and band 5's 0.796 ns at the same vc and temperature (the point's deck run alone
       with eight settings). KLU from zero or from the nodesets, and Sparse 1.3 from the
       nodesets or with 1 GOhm shunts, failed.
     - A point that fails from the nodesets with 1 GOhm shunts steps from zero on Sparse 1.3,
       with 1 TOhm and then 1 GOhm shunts. The five samples at ss on commit 8d7604b then ran
       through (band 4 low found on Sparse 1.3, ``band_overlap_mismatch`` 40.32 to 47.42 %). On
       commit 58c4ece the same seed's sample needed no such retry, but its draws differ, because
       the bias filters and the prescaler's devices were added since.
   * - Bench runs with the search's hold level at tap 12.5 or 13 of 24 stopped at tt.
     - Band 12 at 125 C near that vc found no operating point from zero, from the probe's
       nodesets or with 1 GOhm shunts. The cause was not found. It is the same NaN in the HBT
       self-heating as at the other hot points.
     - Not mended. Those attempts have no figure.
   * - The far-temperature bench took 28 to 31 CPU minutes at tt, about 960 s of them at
       125 C.
     - From zero at 125 C, 5 to 10 points a corner end in a NaN in the HBT self-heating, and
       each retry from the probe's nodesets costs about 29 s.
     - Hot decks that start from zero run on KLU (three points took 34.6 s against 62.9 s on
       Sparse). Each point's measured frequency scales the next band's window on its side,
       which removed the unsettled retries, and the nodesets hold the circuit nodes alone,
       which halved the cost of an operating point from them.
   * - ``temp_hold`` read -2.300 % at ss, of which 4.012 % was the drift of band 0, which no word
       reaches there.
     - The bench took the window as if the search had run at the loop's temperature and
       subtracted the largest drift of any band, reached or not.
     - The hold is formed band by band: the band that the search picks from the middle table at
       one temperature, and its room to its own edges at the other, with one count of slack.
       The drift is printed beside it and not counted. ss then reads -0.015 % (band 8 going up,
       searched at -40 C and run at 125 C), a real miss (bench ``bands``, schematic, commit
       492014c).
   * - At ff the hold at low supply was not judged. There the search at -40 C and 1.14 V picks
       band 7, which no word reaches at 125 C, so its edges at 125 C were not simulated.
     - Low-supply tables were run at tt alone, at 0.95 of the corner's vdd12, and each
       temperature's edges only at the bands that the words reach at that temperature.
     - Low-supply tables run at 1.14 V wherever the corner's vdd12 is above it, at the corner's
       own temperature too, and each temperature's edges at the bands that the search can pick
       at the other. A picked band without its edges fails the bench. ff then reads -0.034 %
       (band 7 going down, searched at -40 C and run at 125 C at 1.14 V), a real miss (bench
       ``bands``, schematic, commit 492014c).
   * - With the prescaler extracted, ``temp_hold`` still read -0.010 % at ss (band 8 going up,
       searched at -40 C and run at 125 C) and -0.015 % at ff with vdd12 at 1.14 V (band 7
       going down, searched cold and run hot) in the clean-clone CI run of commit 956fb22.
     - The search counted 4 W fdiv edges in 4 N_s reference periods, so one count was 25 MHz of
       output. A word up to 25 MHz past the midpoint between two bands could take the further
       band, and that band's edge at the far temperature then lay short of the word.
     - The search window is 8 N_s reference periods and one count 12.5 MHz. With that slack
       the bench reads 0.586 % at ss and 0.439 % at ff at 1.14 V (``signoff sim`` of bench
       ``bands`` at ss and ff with the bench's count alone changed, on commit 480831c). The
       search takes up to 5.6 us longer, and ``lock_time`` at ff reads 21.76 against 17.92 us
       (bench ``model`` at ff, model, clean-clone CI runs of commits 7ea6541 and 956fb22). The
       1 % of room wanted at every corner is not reached.

Prescaler
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The operating point with the divider behind the prescaler did not converge.
     - The pout, divctl and step loop passes mid-level clocks.
     - The prescaler bench ramps its supplies, and the loop decks go straight to gmin stepping.
   * - ``.op`` left every latch balanced, and nodesets broke convergence.
     - Symmetric bistable latches.
     - Vce is read from held-input DC states in a transient, and one load in every latch is 1 % long.
   * - pout never switched.
     - The hv NMOS pair at follower level had its sources above its drains.
     - A resistive shift to 0.9 V into an lv NMOS pair with a resistor tail.
   * - Follower current sinks saw 1.5 to 1.75 V Vce.
     - npn sinks sat at the shifted level.
     - rppd pull-downs.
   * - The lower npn of the AND gate saw 1.38 V Vce.
     - Its collector went straight to the load.
     - A cascode npn.
   * - The DC solution failed with a NaN in the self-heating limiter.
     - A cascode base was tied straight to vdd27.
     - The base is fed through a resistor.
   * - Start-up took 6 ns.
     - 10 uA charged the hv mirror gates.
     - An initial condition on ``ib`` in the bench.
   * - A run at ss and 1.2 GHz stalled at a source edge.
     - 16.7 ps steps across 40 ps edges in the HBT model.
     - The step is capped at 10 ps.
   * - At 125 C with bcs passives the rest run and the 1.2 GHz count stalled in the source
       follower's HBT at 10 ps steps.
     - The HBT model's step control near the 40 ps source edges.
     - A run that stalls with a step too small is run once more at 5 ps. Any other error stands.
   * - Driven by the ring itself at band 0 and 0.35 V (1.427 GHz, 124.8 mV at ``ip``) at tt,
       pout cycles were 1.07 to 1.48 input periods long, and the 1.2 GHz count driven at the
       ring's levels missed 40 of 40 cycles.
     - The first divide-by-two toggled three times in two input periods. The ring's slow
       edges leave both latches half transparent near balance, where the pair runs at its own
       rate.
     - The hold-side clock devices of both latches have two emitters, so both latches hold for
       about 18 mV either side of balance. The same runs then gave 4.00 periods and 0 errors.
   * - With the regulator up in the operating point, the rest run found no operating point at ff
       under any solver, and the ring at band 11 at tt found none from zero with the default
       gmin steps.
     - Gmin stepping from zero through the oscillator and a prescaler held one way.
     - The rest run ramps its own vdd27 from zero, its inputs held at the ring's drops under its
       rail, and a deck without an operating point runs again with other gmin steps, then on
       KLU.
   * - Layout: LVS found the gates and wells of some MOS fingers open.
     - Magic puts the cuts of a painted via on a fixed grid, and a single via off that grid was
       written with no cut.
     - Every via is a small GDS cell of the layout script's own, read with ``gds readonly true``.
   * - Layout: DRC found the unused lower gate contact of each lv MOS under metal2's minimum
       area, and leaving it out broke the pSD enclosure of the pmos gates.
     - The generator's contact pad is 0.2 x 0.29 um.
     - The contact stays, with its metal2 run 0.5 um down to the minimum area.
   * - Layout: DRC found hv nmos fingers of the bias mirror more than 20 um from a substrate tie
       (LU.b), and vias on neighbouring standard-cell pins 0.205 um apart.
     - Ten fingers in a row with one tie at the group's start, and 0.3 um metal2 pads.
     - A tie after every third finger, and via pads 0.2 um wide on metal2.
   * - Extracted, commit d289a70: at 4.5 GHz the first pout edge came 27 input periods after
       start-up, so the counting bench read 7 cycles of 8 and stopped. At tt and 3.1 GHz a
       stepped cycle was 3.93 periods, and the shortest pulse 1.447 periods.
     - Tracks 0.4 um apart in alphabetical order, so each pair's two sides ran side by side
       (``half_lo_n`` to ``half_lo_p`` 40 fF), and 3.1 pF of wiring in all.
     - Tracks 1.0 um apart with pairs interleaved (commit 1ab155f).
   * - Extracted, commit 1ab155f: at tt the shortest pulse fell to 0.85 periods with 5 count
       errors at 3.1 GHz, and at 4.5 GHz pout gave one edge and stopped.
     - The CML to CMOS stage shared row 4's 36-track channel (``cv_out`` 25 fF, ``cv_gp``
       17 fF). With the wiring capacitance of the ``cv`` nets alone removed from the 4.5 GHz
       deck, the count was right again.
     - The stage has a row of its own (``cv_out`` 16 fF, ``cv_gp`` 13 fF), and each resistor's
       long riser is on its lower-impedance end (commit 454e03c).
   * - Extracted, commit 454e03c: at ss and 3.1 GHz four stepped cycles counted 4 periods and
       one unstepped cycle 5 (5 count errors), with a shortest pulse of 1.776 periods. At tt the
       first stepped cycle after start-up was 3.82 periods (1 count error).
     - ``req_p`` and ``req_n``, on 2.8 kOhm loads, carried 27 and 25 fF through a spine from
       row 4 to the clock gate's latch in row 3. With the wiring capacitance of the ``req`` and
       ``step`` nets alone removed from the ss deck, no count was wrong.
     - Not fixed (signoff/pending). Moving the step input beside the clock gate's latch
       (commit a5fc2b3) cut ``req_p`` and ``req_n`` to 14 and 20 fF but raised ``req_s``,
       ``step_buf`` and ``step_inv`` to 30 fF or more, and gave 8 count errors at ss and the
       same one at tt, so the rows of 454e03c came back. The wiring capacitance of the
       ``held``, ``and``, ``gate`` and ``st`` nets, removed from the same deck, changed nothing,
       and that of the ``req`` nets alone or of ``step_buf`` and ``step_inv`` alone left one
       error each. The step input, the clock gate's latch and its followers in the CML to CMOS
       row (commit 49ae4cf) cut ``req_p`` to 8 fF but raised ``cv_out`` to 21 fF: 3 cycles of
       8 at 4.5 GHz at tt, and at ss a shortest pulse of 0.80 periods with 6 count errors.
   * - Extracted and driven by the ring, commit 4cc2f65: at ss and 3.1 GHz six cycles missed
       their count, each step taken a cycle late (a stepped cycle of 4.02 periods, then an
       unstepped one of 4.98), with none at tt and ff.
     - The step reached the clock gate's latch after it had closed. Its path runs through x1
       buffers into ``step_buf`` and ``step_inv`` and a pair on 2.8 kOhm loads into ``req_p``
       and ``req_n``, and the layout put 14 to 27 fF of wiring on each of those nets.
     - The pair runs at 200 uA into 1.4 kOhm, which alone left the same six misses, and the
       buffers are x4. ``signoff run signoff/prescaler.toml`` then counted every cycle at tt,
       ss and ff, with shortest pulses of 1.730, 1.778 and 1.588 periods, and the extracted
       prescaler went into ``signoff/ortus.toml`` (commit 956fb22).
   * - Extracted, commit 454e03c: at ss and 4.5 GHz the first pout cycle after start-up was 29
       input periods, so the counting bench read 6 cycles of 8 and stopped. Every later cycle
       was 4 periods.
     - Not found. The first divide by two starts late at ss, 125 C and 9.2 uA of bias; its nets
       carry 10 to 25 fF of wiring against 1 to 3 fF estimated.
     - Not fixed (signoff/pending).
   * - Layout: the quadrature phases reached the mux with 34.0 to 42.4 fF of wiring, and
       the two sides of most pairs differed by 5 to 47 % (commit 80ff362).
     - Each track ran only between its own pins, so the two sides of a pair, and the four
       phases, ran over different spans, and the n side's risers were two tracks longer.
     - Each pair's tracks and spines run over one span and height, with the riser shortfall
       added as a dummy track end, and the phases have a shielded block in each channel: 51.6
       to 52.6 fF (commit e6d0b6a).
   * - Layout: with the spans matched, ``pend_a`` still read 11.6 % apart and five other pairs
       over 5 %.
     - Pairs were set two to a block in alphabetical order, so the outer track of a block lay
       beside a neighbour much longer or shorter than the inner one's.
     - Pairs of like span share a block (commit 7402acd). Four pairs and ``cv_gp`` and
       ``cv_gn`` remain over 5 %, the worst 10.1 % (signoff/pending).
   * - Layout: DRC found 11 metal2 spaces under 0.21 um once the supply risers were 0.5 um wide,
       then 97 metal2 widths under 0.2 um and 14 spaces.
     - A wide riser centred on its old place met a MOS source column and a pmos drain riser
       0.6 um away, and the narrow via pad left a sliver below the wide jog.
     - A supply riser widens away from its device and starts a half width below its pin, and the
       pmos body riser stands 1.0 um outside the drain riser.
   * - Extracted, commits 80ff362 and 7402acd, at the ss cold crossing: the 4.5 GHz count,
       driven by a sine of 192 mV at ``ip``, gave no pout cycle, so ``prescaler_count`` stopped
       with no figure. The 1.2 GHz count and every other crossing counted without error.
     - Not found. The schematic counted the same run, so the drawn wiring is the suspect, most
       likely on the first divide by two at -40 C with wcs passives.
     - Not fixed (signoff/pending).

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - 15 of 35 cycles issued the wrong number of steps at ss and 1.125 GHz.
     - k was loaded through a mux select taken from ``mo``, which moves at the falling pout
       edge and left half a cycle.
     - The select comes from the registered boundary, so k loads one cycle later with a
       whole cycle of margin.
   * - At ss and -40 C the 1.125 GHz run missed cycles.
     - The c2mos stages of the divider control were too slow cold, and the step counter's
       power-up count ran into the second divider cycle.
     - Wider stages, weak keepers on every latch node, and the bench judges from the third
       divider edge.
   * - ``divider_count`` at ss missed one cycle at 4.5 GHz once the prescaler took its bias from
       the bandgap (9.2 uA).
     - A step left from divctl's power-up state was taken one cycle late (3.92 then 4.89
       periods). Once k is loaded no step is issued at 4.5 GHz, because the search divides with
       k = 0.
     - Counts are judged from the second divider cycle on, as the step check already was, and
       the run is 7 cycles longer than the 8 judged, because up to three power-up steps
       stretch the first cycle to 19 periods.

Detector and pump
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - Net charge per cycle moved by 1 to 2 fC between runs.
     - Trap ringing and a loose tolerance.
     - ``reltol=1e-4``, a 20 ps maximum step and one steady offset a run.
   * - The pump current was 9 % high.
     - Output conductance of the lv NMOS code mirror, even at 2 um.
     - Bias diode fingers made 10 % wider.
   * - Static phase error of -84 ps at ss with the control voltage low.
     - About 1 ns of reset delay from two gates, and skew between the Q and Q_N drivers.
     - One delay gate and matched drivers.
   * - Charge that depended on the control voltage was dumped at each switching.
     - Both PMOS switches were briefly off together.
     - NOR and NAND latches in the detector make the pump branch turn on before the dummy
       branch turns off.
   * - One sample had 30 mV of control voltage error and 9 mV of ripple.
     - The operating point left a detector flip-flop set.
     - ``en`` is held low for the first nanosecond of the bench.
   * - A mismatch sigma of 55 ps.
     - 0.26 um mirrors gave a 5.5 % up/down sigma.
     - 0.5 um devices at twice the width, about 3 %.
   * - The high hold level reached only 0.817 V after 1 us.
     - The divider's source resistance of about 1 kOhm against the filter.
     - A 1.2 kOhm string enabled only while held, and wider switches.
   * - 120 ps of static phase error at ff and 125 C.
     - Hold-switch leakage from the control voltage to the taps at 0 V.
     - A series switch whose middle node is tied to the dummy level.
   * - The dummy branch sat 33 mV off with the control voltage high.
     - Too little follower transconductance.
     - 50 uA tails and wider pairs (about 23 mV remains).
   * - The mismatch run gave 216.9 ps (mean and 3 sigma) at ss against 200.
     - About 3 % sigma between the up and down mirrors, and the dummy follower's offset with
       the control voltage high.
     - The follower became a servo that adds its output to the down master, so the down
       current matches the up current with the dummy at vc in every sample.
   * - At ss and -40 C the middle hold level read 0.594 V after 1 us against 0.57 V.
     - Both switch types of the middle tap are weakest there, and the PMOS switch carried
       body effect.
     - Stronger middle switches with their bodies on the switch node.
   * - With the refitted filter the low hold level at ss and -40 C was 17.8 mV off its tap 1 us
       after the code was set.
     - C1 of 174 pF charges through R1 for about 0.5 us, and its current crosses the tap's source
       resistance.
     - Hold string and tap switches at half the resistance (2 mA while held), 8.4 mV.
   * - The charge of one run moved by up to 0.35 fC with where the time steps fell.
     - ``reltol=1e-4`` and 100 ps steps at ff.
     - ``reltol=1e-5`` and 25 ps steps.
   * - The model's pump gave about -19 fC in every cycle at tt on the new charge trains.
     - The model timed up and dn at vdd/2, while the pump steers each source where a gate
       crosses its complement.
     - The detector's delays are taken at the complementary crossings.
   * - The model's high hold level read 0.749 V where the pump holds 0.847 V.
     - A linear source through two forced points does not fit the nonlinear hold switches, and
       one resistance served all three levels.
     - Each level is the zero crossing of a 5 mV sweep, with its own resistance.
   * - With the servo lag measured at 100 MHz the model gave half the added charge of the
       transistors.
     - The small-signal lag does not describe the servo's large-signal response.
     - The lag is fitted on the trains.
   * - The model's operating point was singular where the servo's table is flat.
     - Nothing tied the model's dummy node to a level while neither source reached it.
     - 1 GOhm from the dummy to vc, and 1 MOhm while held.
   * - On trains to 3.5 ns the transistor pump delivered 3 to 4 % less charge through its output
       than the model while one source was on, and up to 13 fC less on the first long pulse.
     - The pump's output node (about 0.25 pF at tt) takes its share as vc moves. The filter's
       own run leaves it out.
     - The pump model carries the output capacitance measured on the idle pump.
   * - At the vc where 28.0 locks at tt (0.523 V) the model gave 21 % of the 1 ns charge too
       little at -3.5 ns.
     - The servo was measured at vdd/2 alone, and it adds more down current at low vc (118 uA
       at +100 mV with vc at 0.5 V, 96 uA at 0.7 V).
     - The servo is measured at five vc from 4 vdd/12 to 8 vdd/12, and its one lag is balanced
       over the trains at every word's vc (7.14 % before the balance at tt, 13.48 % at ss).
   * - The pump train at the vc of 28.0 at tt stopped on a singular-matrix warning in the
       bandgap during gmin stepping.
     - Gmin stepping from nothing, as in the first train.
     - Every later train starts from the first train's operating point as node sets.

Bias and supply
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - vbg toggled between 0.7 and 1.17 V after start-up.
     - A strong start-up current was released on vbg before the slow amplifier took over.
     - The start-up current is kept below the working current and released by an npn copy
       of Q1.
   * - vbg latched at 3.1 V.
     - A start-up current above the working current drove the core past balance.
     - As above.
   * - vbg parked at 0.2 V with both npn off.
     - The release followed the amplifier output, which sat balanced near the zero state.
     - The release is keyed to Q1 conducting.
   * - At ss and -40 C the bandgap started only after 50 us.
     - The amplifier output slewed slowly near the zero state.
     - A weak follower lifts the amplifier output during start-up.
   * - The bandgap oscillated after start-up at ff.
     - A larger input pair added a pole.
     - Compensation raised to 4 pF.
   * - vbg spread by 11 % under mismatch.
     - Single small npn instances and a small input pair and mirrors.
     - Q1 as four instances, Q2 as ten of ten emitters, larger pair and mirrors (1.8 % now).
   * - vdd27 had a sigma of 37 mV under mismatch.
     - The second stage's current did not track the first stage's tail.
     - The second-stage sink copies the other first-stage load.
   * - The LDO had 38 to 45 degrees of margin at no load.
     - The output pole is low at small load.
     - A larger Miller capacitor with a 4.2 kOhm series resistor.
   * - A dropout sweep showed vbg at 2.3 V.
     - An ngspice DC sweep run after a transient converged to a false state.
     - The bench runs its sweep before any transient.
   * - The buffer did not toggle at 2.8 GHz at ss.
     - 300 mV into an inverter at its trip point had too little gain.
     - An npn preamplifier gives 0.6 V ahead of the coupling capacitors.
   * - The buffer's duty cycle drifted from 13 to 50 % over 10 ns.
     - A 100 kOhm self-bias settled slowly.
     - 25 kOhm, and duty is measured from 10 ns.
   * - The duty cycle was 23 to 38 % at 3.1 GHz at ss and -40 C.
     - The first inverter sat near its threshold.
     - A wider first stage and 63 fF coupling.
   * - The duty cycle was 53.8 % at 1.7 V input common mode at ss.
     - The preamplifier npn was softly saturated.
     - A smaller common drop resistor.

Modulator and co-simulation
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The co-simulated modulus advanced twice a clock.
     - An ``adc_bridge`` passes X between its thresholds, so 0, X, 1 gives two rising edges.
     - The wrapper passes only known levels to the clock, and the bridges use equal thresholds.
   * - The modulus stayed unknown.
     - A reset low from time zero gives the flip-flops no edge.
     - The wrapper gives itself a 1 ps power-on reset pulse.
   * - The integer part led its fraction by 10 cycles after a word change.
     - The integer part was not delayed with the pipeline.
     - An integer delay line.
   * - The loop deck's modulator stayed in reset and gave 24 every cycle, with only a warning.
     - The co-simulation instance had one input where the wrapper has two.
     - The instance takes ``rst_n``, and the bench fails on a mismatched port count and on a
       modulus whose mean is not the word.
   * - ``lor`` stayed high throughout a model run at ff and 20.0, though the logic in Icarus
       cleared it at 1.652 us.
     - d_cosim loses an output change that it has to send back through a shortened time step.
     - The whole logic's wrapper delays its outputs by 1.25 time steps.
   * - In a clean clone under a folder with capitals in its name, every model and loop deck
       failed with the co-simulation's image unable to open.
     - ngspice reads d_cosim's arguments in lower case, so an absolute path with capitals
       names a file that does not exist.
     - The image is named relative to the run folder, where it is built and the deck runs.

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The loop's operating point failed with a NaN in the HBT self-heating.
     - The first Newton step from the initial guess overshot, and gmin and source stepping
       started from that state.
     - The loop decks go straight to gmin stepping (``noopiter``).
   * - Bench ``loop`` stopped at ss: the band search's oscillator deck at band 11 and vc
       0.57 V found no operating point for its transient (clean-clone CI run of commit
       afc402c).
     - The same failure as bench ``model``'s band 15 at ss (Oscillator, above): the oscillator
       decks skip the Newton pass, and stepping from zero failed there.
     - The loop library runs a deck that skips the Newton pass and finds no operating point by
       stepping again with the pass first. That deck then converged, and the CI run of commit
       0fc461e gave ``loop_lock`` 757.9 ps and ``model_agreement`` 2.95 % at ss.
   * - The operating point failed once the ring was kicked.
     - The initial condition put the first stage 300 mV apart, beyond its swing.
     - The kick is 80 mV about the stage's own level.
   * - The first loop run at tt failed its modulator check with a mean modulus of 24.175.
     - The bench read the modulus at the reference edges, which fall on either side of the
       divider edge where the modulus changes, so neighbouring cycles were mixed.
     - The modulus is read once a divider cycle, 3 ns after the divider edge. The same run's
       saved waveform then gave 24.375.
   * - The whole loop ran about 400 ppm fast at band 4 at the control voltage that the
       oscillator deck gave for 24.37.
     - The oscillator deck loads the ring and its bias otherwise: its prescaler drives no
       divider and takes no phase steps, and a diode stands in for the pump's bias.
     - The start search checks the free-running frequency in the whole loop and moves vc by the
       measured gain, and the correction is taken against that frequency.
   * - A pre-run 1.6 mV of vc away from the first gave no rising fdiv edge within 15 ns, where
       the first had one at 3.9 ns.
     - The operating point leaves the divider's flip-flops in either state, and a millivolt of vc
       flips them, so the first rising fdiv edge came at 3.9 ns in one deck and 16.6 ns in the
       other.
     - A closed run places its reference only from a pre-run of the same deck, which lasts until
       the first rising fdiv edge after the detector can be enabled.
   * - A pre-run meant to end at the first fdiv edge stopped at once.
     - ngspice's stop condition tests a level, and fdiv sat high at that time.
     - The transient pauses once fdiv is low, then once it is high again.
   * - At ss a loop run could start with a long dn pulse in place of the 3 ns up pulse.
     - The detector was enabled 0.3 ns ahead of the first reference edge, and at ss the
       transistor detector leaves reset later than that.
     - Every loop run, the settling run included, enables the detector 2 ns ahead of the
       first reference edge.
   * - A divider cycle read one output edge short of its modulus at the end of a run.
     - The record ended after an fdiv edge but before the next, so the last cycle was cut
       off and still counted.
     - A cycle that the end of the record cuts off is left uncounted. The tests
       ``record-cut-after-fdiv`` and ``record-cut-short`` hold it.
   * - The model's ten cycles differed from the transistors' by more than the modulator's
       own wander, though both loops had the same start.
     - The model's modulator started from its preset at its own first fdiv edge, while the
       transistors' modulator had already stepped through the cycles before the first
       compared edge.
     - The model's co-simulated modulator is started at the sample that the transistors'
       modulator had reached by their first compared fdiv edge (``+sample``).

   * - In the CI run of commit b61e65d bench ``model`` stopped at ff on band 0's oscillator
       deck, on a collapsed time step in one of the ring's new tail instances at 1.83 ns.
     - The HBT model's step control, as in the prescaler's level shifter in ``bands``.
     - The deck runs again at 1.5 and then 2 times finer steps, and at 1.5 it ran (1.7161 GHz
       at 0.35 V). The retry's note leaves out ngspice's own message, because signoff read it
       in the bench's output as a failed run.
   * - In bench ``model`` band 0 read 0.5 % apart between the two halves of its measure.
     - The ring's tail mirror rings for about 12 cycles after the kick, at ff by 1 % for more
       than 10 ns.
     - 10 cycles of settling, the frequency as the mean of 8 cycles, halves within 1 %.
   * - The model's pump read 283 uA down against 103 uA up.
     - With dn held, the servo's dummy node ran to a rail and the servo to its limit.
     - The dummy is held at its idle level while the pump's currents are measured.
   * - The model's gain at the lock point read 3.5 % low (869 against about 904 MHz/V).
     - Linear interpolation between bands, and a line through two points a band, do not fit
       geometric bands with relative tuning.
     - Interpolation in log frequency, and three control voltages a band.
   * - After the detector, pump and divider control became hand-written cells, the whole
       loop's operating point failed, by gmin and source stepping alike.
     - The latches with keepers, and the NaN that a Newton pass can reach in the HBT
       self-heating.
     - The filter is held at its start through 1 Ohm and released after 10 ps, every node is
       seeded from the operating point of the same deck with the filter free, and where that
       fails the oscillator deck's operating point is forced on the oscillator, bias,
       regulator, buffer and prescaler nodes (the case at tt in the 40-cycle run's pre-run).
   * - At ss (125 C, 1.14 V) the whole loop's operating point failed by every method above, and
       by source stepping and the transient operating point.
     - The Newton pass reached a NaN in the ring's HBT self-heating (``xq1t``), and gmin
       stepping from nothing left the latches with keepers unsettled. The same bench had
       converged at ss before the PTAT bias, the relative tuning and the hand-written detector,
       pump and divider control came in.
     - Every loop deck starts forced: the oscillator deck's operating point is put on the
       analog blocks by ``.ic``, and the operating point is found by gmin stepping alone
       (``noopiter``). It converged at ss, tt and ff. The free start remains as the fallback.
   * - The settling run at ss failed its operating point once the transistor loop's start
       converged.
     - Its Newton pass reached a NaN in the bandgap's HBT self-heating.
     - The settling run goes straight to gmin stepping (``noopiter``). At tt and ff its 40
       errors then moved by 0.3 ps at most.
   * - The power run at tt stopped on two fdiv edges in its first reference cycle.
     - Its reference was placed on the first fdiv edge after 2 ns. That edge (3.39 ns) came
       from the divider's state at the operating point, and the cycle after it was short.
     - A run that places its reference on an fdiv edge takes the first edge after the
       oscillator has settled (6 ns).
   * - A ten-cycle run from a -3 ns start gave no ``step_err_pct``.
     - The model's moduli started after the first reference edge, which drops a cycle when fdiv
       leads.
     - The moduli start at the fdiv edge paired with the first reference edge.
   * - KLU put the first fdiv edge of a whole-loop deck one ring period later than Sparse.
     - The divider's latches and the ring's phase at the operating point depend on the linear
       solver.
     - A run and its pre-run start from the same deck and solver. Whole-loop decks take KLU,
       with a Sparse rerun on a singular matrix, and oscillator decks stay on Sparse because
       KLU's stepping warned of a singular matrix at band 9.
   * - The oscillator deck stopped at 2.5 ns at 25 steps a cycle.
     - The step was too coarse for the ring's tail HBT at start-up.
     - 50 steps a cycle for the ring, and 35 in the power run alone, where the mean power moved
       by 0.07 %.
   * - The model's ten cycles from the 3 ns start corrected faster than the transistors' (1012
       against 1196 ps at cycle 10 at tt, ``model_agreement`` 6.93 %), while the settling run,
       whose detector, pump and filter are transistors, stayed within 20 ps of the model.
     - The ring's frequency follows vc through the V-to-I and the tail mirror with a mean delay
       of about 7.4 ns at tt, and the model's oscillator followed vc at once.
     - The oscillator reads vc through two equal poles fitted on a 50 mV step of vc, and the
       margin counts their delay.
   * - The loop library's oscillator deck had the pump's bias diode with its gate on ground and
       both channel ends on ``ib_cp``.
     - A wiring slip, which left ``ib_cp`` with no DC path.
     - The device is a diode, as in bench ``model``'s oscillator deck.

CI cost and time-outs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - A clean-clone CI run of commit 04e9364, made with about 25 other simulations on the
       machine, failed: ``bands`` at tt passed its 60-minute time-out and ``model`` at ss and
       ff their 30-minute one.
     - Wall time on a loaded machine, not CPU. The same benches take 16 to 28 CPU minutes.
     - Bench ``model`` has a 60-minute time-out like ``bands`` and ``loop``, and the clean-clone
       runs of record are made with nothing else running.
   * - KLU was 7 to 20 % faster on the oscillator decks and the pump trains, but at bands 0
       and 15 at tt and on the pump trains at ss its gmin stepping reported a singular matrix,
       so each deck ran again on Sparse 1.3 and cost more than it saved. A later run of the
       model's band 7 deck from the CI run of commit 016e497 took 78 CPU s on KLU against 67
       on Sparse.
     - KLU has no pivot floor, so the NaN of the HBT self-heating during gmin stepping shows as
       a singular matrix, which the log rule fails even where ngspice recovers.
     - KLU stays on the whole-loop decks and the divider deck, whose operating points do not
       pass through it. The prescaler and detector decks stay on Sparse too, for the same
       warning at ss or for no gain.
   * - The ten-cycle loop deck found the same operating point as the check pre-run before it,
       each by 40 to 67 s of gmin stepping.
     - Every loop deck holds the reference low and the detector reset at time 0, so decks of
       one folder with the same band, vc and word start alike.
     - A later deck starts from the earlier deck's initial solution as nodeset (6.8 CPU s
       against 42.2 s at tt), and falls back on the forced start if that fails.
   * - Each run of the detector and pump bench spent a fifth to a quarter of its CPU on its
       operating point from scratch.
     - Every offset run started again from zero.
     - The middle level's point is found once and given to every run as a nodeset. At 125 C
       no point converges from it, nor from every node held by ``.ic``, with the ss or the tt
       models, so a hot corner skips it and each run goes straight to gmin stepping
       (``noopiter``, 485 iterations against 690). At ss a nominal run and two samples took
       104.9 CPU s against 126.7.
   * - At tt the prescaler bench's 2.0 GHz run stops on a time step too small at 10 ps steps
       in the bench's own source follower and runs again at 5 ps, about 290 of its 521 CPU s.
     - Not found. The stall comes about 1.8 ns in, at the end of the supply ramp, 25 ps into a
       source edge. It needs the HBT self-heating in the source followers or in the prescaler,
       and goes without the prescaler. ``itl4``, ``trtol``, ``chgtol``, ``abstol``, ``vntol``,
       ``gmin``, ``reltol``, ``rshunt``, gear and 8 or 9.9 ps steps do not remove it.
     - A stalled run tries 7 ps before 5 ps. At tt the bench took 428 CPU s with every figure
       unchanged (``signoff sim`` at tt on commit 8d99608).
   * - Bench ``model`` ran its band 0 deck at ff twice in every CI run, about 97 CPU s.
     - One point stopped on a collapsed time step, and the retry ran the whole deck again at
       1.5 times finer steps.
     - Band 0 at ff starts at 1.5 times finer steps, and a point that stops runs again alone.
   * - The transistor pump trains took about 10,800 time points a run.
     - A 25 ps step bound. ``pump_linearity_pct`` at tt read 12.00 % at 25 ps and 11.83 to
       11.84 % at 15, 50 and 100 ps (bench ``model`` at tt on branch cmodel, schematic), so the
       bound bought no accuracy.
     - The bound is 100 ps (about 5,000 points, 31 % less CPU).
   * - Oscillator ranges taken from measured points in bench ``model`` moved the fitted bands
       at ss by -0.01 to -0.04 %, and ``bw_mhz`` at ss from 1.1525 to 1.0571 MHz (bench
       ``model`` at ss on branch cmodel, model fitted to the schematic).
     - W = 24.37 at ss lies where the nearer of bands 11 and 12 turns on a few hundredths of
       a percent, so the search moved to band 12 at vc 0.461 V.
     - Bench ``model`` keeps its wide ranges, and only bench ``loop``'s fit of its start band
       takes its ranges from measurement (20 % less CPU on that deck). ``bandwidth`` is judged
       at tt alone.
   * - The planted logic fault ran the whole logic bench again, about 8 CPU minutes.
     - It was caught by ``lor_flag_logic``, and the bench's closed-loop cases on the model take
       most of its time.
     - The fault runs the bench's Icarus cases alone (``tclsh tb/logic.tcl edges``), which
       fail on the late ``lor`` in about 25 s.
   * - Bench ``loop``'s ten-cycle deck took 0.77 to 0.81 of its CPU time in the eight-core CI
       run of commit 016e497 when run by ``signoff sim`` at tt, ss and ff with at most two other
       runs on the machine (branch cmodel, deck unchanged).
     - A full machine runs each ngspice slower.
     - Bench costs are compared side by side under the same load, and CI's cost is read
       from ``time bash .ci/run`` alone.

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - After the park band moved to 4, the logic bench's case with ``wclk`` forced to
       140 MHz read ``lor`` after 17.71 forced periods against 18 to 19.
     - The bench timed the flag from the last reference edge, and the ``wclk`` cycles that
       ran before the forced rate took over were shorter. The case's timing had moved with
       the band that the loop relocked on.
     - The bench counts ``wclk`` rising edges from the last reference edge to ``lor`` (19).
   * - The closed-loop cases of the logic bench expected park band 1 and clamp 2 after the
       package moved them to 4 and 6.
     - The expected bands were written into the bench as numbers.
     - The bench reads ``ParkDefault`` and ``ParkHigh`` from ``ortus_pkg``.
   * - On the fitted tt table the long lock at 24.37 with fdiv 0.3 ns late dropped ``locked``
       once.
     - The stand-in loop counted from the reference edge before its phase lock, which skipped
       one reference edge when fdiv lagged.
     - The fdiv edge is paired with the nearest reference edge.
   * - On the fitted sets four checks missed: the end bands at 20.0 (ff) and 28.0 (ss) in the
       closed loop, 28.0 in Icarus, and the override to band 4 at 24.0.
     - The expected bands were those of the hand-written tables. The fitted ff and ss tables
       reach both words in bands 1 and 14, and band 4 at tt reaches only 2.20 GHz.
     - The expected band is the one whose frequency at the middle hold level is nearest the
       word in the case's own table, the override takes a neighbour of the searched band that
       reaches the word, and the recount runs on tables scaled so that only the end band
       reaches the word.
   * - The flow stopped at its first OpenROAD step with "list element in braces followed by
       "$args" instead of space" in the SDC.
     - The SDC wrapped each crossing's pair of exceptions in a Tcl procedure that expanded its
       arguments with ``{*}``, which the flow's reading of the SDC does not accept.
     - Each exception is written out as a plain SDC command.
   * - The ``ref / 2`` toggle into ``lost_reference.seen[0]`` was timed as a ``ref`` to ``wclk``
       path at the placement and clock tree steps (-0.94 ns), though OpenSTA alone had found the
       cell.
     - The pattern ``lost_reference.seen\[0\]*`` matches in OpenSTA but not in OpenROAD, which
       only warned (STA-0349) and dropped the exception.
     - The pattern is ``lost_reference.seen*``, whose only ``ref`` path is the one into
       ``seen[0]``. The flow script's own timing fails on any numbered OpenSTA warning.
   * - The kit's DRC deck took 18 minutes on the routed logic, where the flow itself took ten.
     - With ``--mp`` the deck runs each of its tables in a process of its own, each deriving
       the layers again, and the extra rules ran for 18 minutes beside them on one core.
     - The flow script runs the main rules in one process (2.6 minutes). The extra rules,
       which the kit keeps apart as untested, were run once outside CI and found nothing.
   * - With the search's count at 12.5 MHz, the logic bench's fast case at 20.0 took band 1
       where the check expected band 0.
     - Bands 0 and 1 lie 59.8 and 61.3 MHz from the word at the middle hold level, 1.5 MHz
       apart, far inside one count, so the pick rests on where the window's edges fall. The
       check asked for the nearest band exactly, which no count can promise, and had passed on
       the 25 MHz count by where its edges fell.
     - The check accepts a band no more than one count (12.5 MHz) further from the word than
       the nearest, which is the slack that bench ``bands`` gives the search, and prints both
       distances.

Noise budget
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The first kicked runs drove ``o1a`` beyond its swing, and the run with negative kicks
       fell from 409 to 560 ps a period at its first kick.
     - ngspice reads a pulse width of 0 as its default, the whole run, so each kick's current
       stayed on.
     - The kicks take a width of 1 fs between their 5 ps edges.
   * - The ring with its bias nodes held found no operating point under any stepping, with a
       NaN in the hbt self-heating.
     - The supply and bias were at their levels from time zero.
     - The held nodes rise from zero over 0.5 ns, and the transient starts the ring.
   * - The budget's probe gave a supply pushing of -0.45 GHz/V with sensitivities to ``vgp``
       and ``vdd27`` taken apart, and a transient gave +0.20 GHz/V.
     - The replica moves ``vgp`` with ``vdd27``, and the two sensitivities cancel to within a
       few % of each.
     - The sensitivity is taken to the loads' drive (``vdd27`` less ``vgp``), and the regulator's
       noise goes through the larger of the probe's and the transient's pushing.
   * - The run with negative kicks stopped 10.9 ns in on a collapsed time step at the
       bandgap's HBT, at tt (``signoff sim`` on commit 16c9159).
     - The only circuit change since the last run that passed was the prescaler's hold-side
       clock devices with two emitters; the kicked runs ran on KLU with the trap method. Run
       alone, the same deck ran through without KLU, at half the step on KLU and with gear, and
       stopped again on KLU with a tighter tolerance. The cause inside the solver was not found.
     - When either kicked run stops on a collapsed step, both run again without KLU, and then at
       half the step on KLU, so that the two runs, whose difference is the kicks' shift, always
       share one solver. At tt the runs without KLU give 29.31 ps (29.25 on KLU before the
       prescaler changed; bench ``budget``, ``signoff sim`` at tt).
   * - The budget estimates 85.96 ps at tt (commit baf265c) against the specification's
       15 ps.
     - The bandgap's current reaches the ring's tails through the band DAC and the tail mirror
       without a filter, and the frequency follows the tail current, so the bandgap's relative
       current noise becomes relative frequency noise (79.87 ps). It peaks near 1.1 MHz, at the
       loop's crossover. The band DAC's mirrors add 24.17 ps.
     - Not met. Three attempts below bring the estimate to 24.30 ps. The bandgap's term falls
       to 4.10 ps, and the white noise of the band DAC's mirrors and of the tail diode is left.

Attempts on the jitter row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt adds to the one before, and each was judged by bench ``budget`` at tt
(``signoff sim signoff/ortus.toml budget --corner tt``, schematic). The filters sit on bias
nodes that settle from vdd33 before reset is released (Ortus datasheet, Pins, ``rst_n``), so
neither the band search nor the loop waits for them. The band step, the DAC's output node and
``vtb`` were left as they were.

.. list-table::
   :header-rows: 1
   :widths: 8 44 10 10

   * - Attempt
     - Change
     - Commit
     - Jitter (ps rms)
   * - 1
     - A 270 kOhm rhigh between the band DAC's input diode and its mirror gates, with 15 pF of
       cap_cmim from the gates to vss (40 kHz).
     - f4717c3
     - 30.18
   * - 2
     - The same filter between the V-to-I's bias diode and its mirror gate.
     - e0b9217
     - 29.25
   * - 3
     - Every band DAC leg after the input doubled, the tail diode given two emitters and the
       V-to-I's return to it doubled, so each tail carries the same current from a diode of
       twice the current. The input diode is 2.05 um wide, because the tails' base current
       then takes half its old share of the diode's current, which had raised ``vtb`` by
       0.66 mV.
     - ca7faaf
     - 24.30

Attempt 3 was taken out again (its revert follows it on main). It moved ``vtb`` and the tails'
base-current share, and ``bands`` at tt on commit ca7faaf read ``temp_hold`` -0.305 % (band 10
going down, searched at -40 C and run at 125 C, vdd12 1.14 V), against 1.147 % on the circuits
before it. The product keeps attempts 1 and 2, which leave every DC point as it was. The
remaining terms would have to fall from about 21 to under 10 ps rss for 15 ps, which needs a band
DAC with fewer or degenerated mirror stages, more replica current, and a filter at the tails
with a bypass during the search.

The sources of each run, in ps rms:

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Source
     - baf265c
     - 1
     - 2
     - 3
   * - bandgap
     - 79.87
     - 8.02
     - 4.05
     - 4.10
   * - band DAC
     - 24.17
     - 20.51
     - 20.51
     - 14.87
   * - replica
     - 14.79
     - 14.79
     - 14.79
     - 12.47
   * - ring, white
     - 10.09
     - 10.09
     - 10.09
     - 10.08
   * - V-to-I
     - 8.50
     - 8.50
     - 8.08
     - 8.00
   * - modulator (MASH 1-1)
     - 4.97
     - 4.97
     - 4.97
     - 5.07
   * - ring through vtb
     - 1.69
     - 1.69
     - 1.69
     - 0.86
   * - ring, flicker
     - 1.52
     - 1.52
     - 1.52
     - 1.51
   * - regulator
     - 1.15
     - 1.15
     - 1.15
     - 1.14
   * - pump
     - 1.13
     - 1.13
     - 1.13
     - 1.13
   * - total
     - 85.96
     - 30.18
     - 29.25
     - 24.30

The bench took 315, 355 and 295 CPU s. After attempt 3 the budget's loop had K_vco 910.5
MHz/V at band 7 and vc 0.6492 V (894.2 MHz/V at 0.6506 V before) and crossed over at
1.518 MHz with 61.1 degrees of margin.
