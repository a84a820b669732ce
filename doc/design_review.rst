Design review findings
======================

The plan was reviewed twice before any circuit existed, the first transistor loop once more,
and the model and corners after that. Each finding below was worked as a concrete failing case
by reading the plan, the specification and, for the later reviews, the netlists, benches and
logs; none of the first two was simulated at the time. The table keeps the fix that was made and the test or run that
covers it. A state of *open* means that the covering run does not exist yet or does not pass
yet, and the finding is then also listed in ``signoff/pending``. Bench names are those of
``signoff/ortus.toml``, run at tt, ss and ff in CI unless a corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Locked at 24.37 and tt, each modulator step moves the frequency averaged over one
       reference period by up to 1000 ppm, so a one-period settling test never passes.
     - high
     - Frequency is judged over 64-period windows against 100 ppm, and lock time is the later
       of that and ``locked``.
     - Bench ``model`` prints each window's error beside ``model.lock_time_us`` at 24.37 (row
       ``lock_time``). A run at 24.0 outside CI on the tt parameter set of commit 30bb0ab gave
       10.24 us, with window errors of +633, +84.0, +17.2 and +0.1 ppm. Met.
   * - R2
     - At ss the control voltage tops out at 0.79 V, so band 15 barely reaches 2.8 GHz with the
       plan's spread.
     - high
     - Bands sized at tt from the ss ceiling: band 0 at 0.35 V at most 1.55 GHz, band 15 at
       0.79 V at least 3.7 GHz, 125 MHz steps.
     - ``bands`` at every corner, rows ``fout_low`` and ``fout_high`` (README, Results). Met
       at tt, ss, ff and the four crossings.
   * - R3
     - At ff and 20.0 band 0 reads 4 counts fast with the control voltage held mid-range, and a
       fixed count limit raised a false calibration failure.
     - high
     - An end band is recounted with the control voltage held at that end of its range, and the
       pump holds three levels.
     - Logic bench cases ``fast bands, 20.0`` and ``slow bands, 28.0`` on the model with the
       sets fitted at ff and ss, which lock at 2.0000 and 2.8000 GHz in the band that the
       search's rule gives from each table (1 and 14). Those tables reach both words without
       an end band, so the recount itself runs in Icarus on tables scaled from the ff and ss
       sets until band 0 reads 20.4 and band 15 reads 27.6 at the middle hold level. Each
       recounts once and locks. A word beyond every band raises ``cal_fail``. Met.
   * - R4
     - Locked at 24.37, feedback edges sit within 410 ps of the reference edges, so sampling the
       reference on fdiv misses toggles and a count read on reference edges wanders by one.
     - high
     - ``lordet`` samples a ref/2 toggle on ``wclk``, and ``lockdet`` reads its count on
       reference falling edges with a tolerance of one.
     - Logic bench ``long lock`` cases of 10,000 periods with fixed phase offsets: no ``lor``
       and no drop of ``locked``. Met.
   * - R5
     - At ff band 15 reaches 4.4 GHz and the search can visit it, beyond the prescaler's
       first rating.
     - high
     - The dividers count from 1.2 to 4.5 GHz, and the search divides with no phase steps.
     - ``prescaler_count`` (row ``divider_count``) counts at 1.2 and 4.5 GHz, and the divider
       bench at 700 and 1125 MHz of ``pout``: no error at tt, ss, ff and the four crossings.
       With the drawn prescaler extracted, ``prescaler_count`` counts every cycle at tt, ss
       and ff in the clean-clone CI run of commit 956fb22, where the crossings were not run.
       Met.
   * - R6
     - With the reference stopped, ``locked`` stayed high and the status could not be read.
     - medium
     - ``lor`` clears ``locked`` at once, flags are sticky, and registers have their own clock.
     - Logic bench ``reference lost`` cases: ``locked`` low at once, sticky ``lor`` read
       without the reference and cleared by writing 1. Met.
   * - R7
     - At ff a park band of 9 gives a 138 ps high time.
     - medium
     - The park band is clamped with a sticky ``cfg_err``. The clamp now comes from the
       measured ff band table (T4).
     - Logic bench (park band 15 written reaches the oscillator as the clamp, with
       ``cfg_err``) and ``model.park_min_pulse_ps``. Met.
   * - R8
     - A pipelined modulator started from reset emits a constant modulus for about 12 cycles,
       which grows the start error of the transistor loop past its margin.
     - medium
     - The modulator state is preset and the loop starts with a 1 ns phase error.
     - ``loop`` bench (``make loop``), which reads the modulus at the divider every cycle from
       the first. At tt the mean over 40 cycles was 24.375.
   * - R9
     - The plan's noise total left out most of the modulator's quantisation noise.
     - medium
     - The budget carries the modulator term from the start.
     - Bench ``budget`` at tt (``make budget`` on branch commit baf265c, schematic, an
       estimate from simulated sensitivities and device noise). The modulator's term, from the
       word's own bit-exact sequence through the loop that the bench fits, is 4.97 ps against
       the plan's 4.9 ps, 0.33 % of a total of 85.96 ps that the bandgap's current noise
       dominates. The comparison with the model's phase variance has not been made. The row
       ``jitter`` misses and stays in ``signoff/pending``. Open.
   * - R10
     - A 50 uA pump code with low oscillator gain at 28.0 gives 54 degrees of margin.
     - medium
     - Pump codes run from 75 to 125 uA.
     - Bench ``model`` judges the margin at every pump code and word, the lowest code at 28.0
       included (row ``phase_margin``). Met.
   * - R11
     - The plan named rows that do not exist and a fallback that cannot form two rows.
     - medium
     - The plan was aligned with the locked rows.
     - ``signoff run`` with every row either judged or listed in ``signoff/pending``.
   * - R12
     - With one emitter follower between ring stages, the conducting pair sees about 1.6 V
       at -40 C against a breakdown of 1.4 to 1.6 V.
     - high
     - Every npn13G2 is kept within 1.4 V in DC by a common-mode drop at the loads.
     - ``bands`` prints its largest Vce from ``.op``. ``prescaler`` reads it from held DC
       states in a transient, because ``.op`` leaves its latches balanced (row
       ``prescaler_vce``). Both stay below 1.4 V at every corner and at the four crossings.
       Met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - Locked at -40 C, the part heats to 125 C. The ring drifts, the control voltage leaves its
       range, lock drops and a band search runs on a clock in use.
     - medium
     - A drift budget over temperature at fixed process, held by band span or bias.
     - Raised to high by the third review, see there.
   * - S2
     - At ff and 20.0 the recount must hold the control voltage at the low end, but the pump
       could only hold vdd12/2, so a reachable word failed calibration.
     - high
     - The pump's hold has two bits: free, low end, middle and high end, from a vdd12 divider.
     - Fixed. ``pfdcp`` holds vc within 15 mV of each tap (row ``pump_hold``).
   * - S3
     - With the reference dead at reset release, the LDO never starts, ``wclk`` never runs and
       ``lor`` is never raised.
     - high
     - The LDO is enabled from ``rst_n`` and ``lor`` is set during reset until ``wclk`` runs
       and four reference edges arrive.
     - Logic bench cases ``reference missing at reset release`` (Icarus and model): the
       regulator starts, ``lor`` is set and the oscillator parks, and the loop locks once the
       reference comes. Met.
   * - S4
     - The 25-bit word needs two 16-bit writes, and either order can pass through a clamped
       value or a false ``cfg_err``.
     - medium
     - The low half waits in a shadow register and the high-half write checks and moves all
       25 bits at once.
     - Logic bench: a two-write change in both orders moves the whole word at once. Each half
       waits in its own shadow, so either order is accepted (``doc/registers.rst``). Met.
   * - S5
     - Power measured at 24.37 leaves out the logic and the ring's extra current at 2.8 GHz.
     - medium
     - Measure power in a locked run at 28.0 and add the routed logic's power.
     - Bench ``loop`` at tt: a locked run at 28.0 on transistors plus the routed logic's
       power, which ``make flow`` writes to ``rtl/routed_power.txt`` and bench ``flow``
       checks against its own run (row ``power``, 59.82 mW with 9.028 mW of logic in the
       clean-clone CI run of commit 7ea6541). Met.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - S1
     - Locked at tt at band 4 and vc 0.570 V, the ring drifts by -1430 ppm/C at fixed bias, so
       vc reaches a rail near 77 C warming or -12 C cooling and the search runs again on a
       clock in use.
     - high
     - The band and tuning currents have a PTAT share from the bandgap, and the hold window is
       derived from the band plan.
     - Project row ``temp_hold`` in ``bands``, now judged as U2 asks. Open, see U2.
   * - T1
     - The filter was sized for 500 MHz/V while the oscillator measured 620, so the crossover
       sat at 1.83 MHz.
     - high
     - The filter is sized from the measured gain and refitted whenever the oscillator
       changes. With the relative tuning it is 2.62 kOhm, 174 pF and 9.95 pF for 899 MHz/V
       and 103 uA.
     - ``model.bw_mhz`` at tt (row ``bandwidth``) and ``model.pm_deg`` at every corner, word
       and pump code (row ``phase_margin``). Met.
   * - T2
     - A divider that drops a step still locks, and the bench read the modulus from the pins
       that its own buffers drive.
     - high
     - The output's rising edges between fdiv edges are counted against each cycle's modulus.
     - ``loop.count_errors`` in the ten transistor cycles (row ``loop_count``), and in the
       40-cycle runs. Met at tt, ss and ff.
   * - T3
     - With the pump dead, a 1 ns start and the modulator's wander could still meet the lock
       row.
     - medium
     - Every loop run starts 3 ns late, and the correction is taken net of the modulator's
       own quantisation phase.
     - ``loop.correction_pct`` in the ten cycles (row ``loop_correction``). The library's tests
       read 0 % for a loop that does not move. Met at tt, ss and ff.
   * - T4
     - At ff band 4 ran at 3.43 GHz at the middle hold level, so the default park band gave
       146 ps against 150.
     - high
     - The park band's default (4) and clamp (0 to 6) come from the ff band table measured
       after S1's repair.
     - ``model.park_min_pulse_ps`` at the clamp, at every corner (row ``lor_park_pulse``).
       Met.
   * - T5
     - The gain spread 2.7 times over the corners (407 to 1114 MHz/V), so the margin at ff and
       20.0 fell to about 47 degrees once the detector's sampling delay was counted.
     - high
     - The tuning is relative: the V-to-I adds a share of the band current per volt, so K_vco
       is proportional to the frequency and K_vco/N no longer depends on the word.
     - ``bands`` prints K_vco at the word's band at every corner, and ``model.pm_deg`` holds
       at every corner, word and pump code (row ``phase_margin``). Met.

The start-up case of the third review (one mismatch sample swung 47 mV at band 0, and two
failed to run at a ring HBT) is covered by ``band_overlap_mismatch`` in ``bands``. All ten
fixed-seed samples at tt give a figure, the worst overlap is 50.16 % and the smallest swing
105 mV (``signoff sim`` of ``bands`` with its samples on commit 6d5e332). Met.

The third review also found that CI took about 50 minutes against an aim of 30, and that the
40-cycle transistor loop cost about 65 CPU minutes a corner. CI now judges the loop by the
settling run and the ten transistor cycles of bench ``loop``. Its cost is given in the README.

Review of the model and corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - U1
     - With fdiv leading by 1 ns the transistor pump's free dummy node charges while dn alone is
       on, and the servo then raises the down current. The model's pump had been fitted with
       that node forced, and ``model_agreement`` started only with the reference leading.
     - high
     - Bench ``model`` drives the transistor detector and pump, biased from the bandgap, with
       trains of edges at offsets from -1.5 to +1.5 ns, each after a history of alternating
       signs, with the dummy free. The model's pump carries the dummy node with its measured
       capacitance and the servo's measured curve behind a lag fitted on the trains, and each
       hold level has its own resistance. The trains also showed that the model's detector
       timed up and dn at vdd/2, not where each gate crosses its complement, which put about
       -19 fC into every model cycle at tt. It is now timed at those crossings.
     - Project row ``pump_model`` at every corner, with ``model.pump_linearity_pct`` printed
       beside it and the curves in ``doc/plots/pump_charge.png``. The servo adds about 10 uA
       a nanosecond of dn-alone time, not the 50 estimated. The ten transistor cycles from a
       -3 ns start, run once at tt outside CI, counted every modulus, removed 62.9 % of the
       start error and agreed with the model within 7.80 % (README, Loop runs). Met.
   * - U2
     - Searched at -40 C and run at 125 C at ss, a word between two bands has less control
       range left than the drift needs, and ``temp_hold`` was judged at tt alone from the
       27 C band edges.
     - high
     - ``temp_hold`` to be judged at tt, ss and ff, and at tt also at vdd12 5 % low, from band
       tables simulated at -40 and 125 C at the corner's process, searched at one temperature
       and run at the other.
     - Project row ``temp_hold`` in ``bands`` at tt, ss and ff, with the band tables at -40 and
       125 C, and at tt also at vdd12 5 % low. A table that needs 1 GOhm node shunts at one
       point runs whole at 1 GOhm (the former ``bands-shunt`` item). In the clean-clone CI run
       of commit 5b79e69 it is met at ff (0.303 %) and at tt at 1.20 V (0.283 %). Missed at
       ss (-2.300 %) and at tt at 1.14 V (-0.566 %), both in ``signoff/pending`` with three
       attempts on the bias at ss and five bench runs at tt for the low supply. The attempt that holds ss breaks ff, so the drift must come to
       depend on process, or the window at the low end of vc must grow when hot. At tt a
       search hold level half a tap above the middle with a count twice as fine gives
       +0.070 % in the bench alone. With the search's count at 12.5 MHz the clean-clone CI
       run of commit 7ea6541 reads 1.580 % at tt at 1.14 V, 0.610 % at ss and 0.420 % at ff
       at 1.14 V. Met, with less than the 1 % of room wanted (``signoff/pending``).
   * - U3
     - The logic bench's parameter sets were written by hand for an oscillator and filter that
       had since changed.
     - medium
     - ``scripts/logic_cases.tcl`` writes every set from the three sets that bench ``model``
       fits, and the expected bands of the end-word and override cases are taken from the
       table that each case runs on.
     - A step of ``make test`` compares the committed sets with the sets fitted in the same
       sign-off run and fails on a missing set or a value beyond its tolerance. It first took
       only the filter and the band frequencies and gains, at 5 %, and since V4 takes every
       value. Met.
   * - U4
     - The detector and pump bench and the prescaler benches took their bias from an ideal
       10 uA, not from the bandgap.
     - medium
     - All three benches bias their blocks from an instance of the bandgap on the corner's
       vdd33, with the unused outputs loaded by copies of their blocks' input diodes. At ss
       the bandgap gives 9.21 uA, so the pump's charge slope is 101.4 uA at mid range against
       107.9 uA with the ideal source, 6 % less and not the 20 % estimated (the 87.9 uA was a
       reading of bench ``model``, not of this bench).
     - ``pfdcp``, ``prescaler`` and ``prescaler_count`` at tt, ss and ff, and the prescaler
       benches at the four crossings, every row met. No resizing of the prescaler was needed.
       Met.

The plan (Ortus architecture, Benches and rows) keeps CI under 200 CPU minutes, so that a
2-core machine finishes within its 120 minutes, and the project aims at 150, to leave room for
the layout's extracted runs, the flow, the budget and the spurs. The clean-clone run of commit
5b79e69 on two cores of this machine took 112.2 minutes of wall time and 215.5 CPU minutes.
The clean-clone run of commit 0fc461e, with the flow, budget, spur and layout benches added,
took 28.3 minutes of wall time and 147.3 CPU minutes on eight cores, and that of commit
956fb22, whose benches simulate the extracted prescaler, 34.3 minutes and 181.1 CPU minutes,
that of commit 7ea6541 32.0 minutes and 170.6 CPU minutes, and that of commit 165a77e, with the same benches in CI, 37.5 minutes and 197.5 CPU minutes (README, Time). A two-core run was not repeated. ``cost`` stands in ``signoff/pending``. Open.

Review of the repairs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - V1
     - The prescaler bench swung its source follower's base by 0.3 V with 40 ps edges, about
       twice to three times what the ring's own output followers give (102.8 to 165 mV, close
       to a sine in the top bands), so the mux select's race with the new phase and every
       count were judged at the wrong drive.
     - high
     - Both prescaler benches drive the prescaler from the ring itself, biased from the
       bandgap, supplied by the regulator and loaded by ``vco_buf``, tuned at the corner to
       within 1 % of 2.0, 3.1, 1.2 and 4.5 GHz, with pulses and counts judged in periods of
       the frequency measured in the run. Where the ring can't reach a count frequency at a
       corner (4.5 GHz at tt and ss, 1.2 GHz at tt and ff), a sine at the levels of its last
       stage at the nearer end drives the ring's own output followers, which is slower and
       smaller than the ring's drive. With the ring's drive at band 0 the first divide-by-two
       miscounted (pout cycles of 1.07 to 1.48 periods at tt), so its hold-side clock devices
       were doubled.
     - ``prescaler`` and ``prescaler_count`` at tt, ss, ff and ss cold on branch commits
       981f76e and 379740e (``signoff sim``): shortest pulse 1.852, 1.871, 1.782 and 1.902
       periods, no count error, largest Vce 1.121 V, and 1.852, 1.871 and 1.784 periods at tt,
       ss and ff with no count error in the clean-clone CI run of commit 0fc461e. The ff hot,
       ss_bcs and ff_wcs crossings have not been run with the ring's drive
       (``signoff/pending``). Met.
   * - V2
     - At ss the hold rule took the window as if the search had run at the run temperature and
       subtracted the largest drift of any band, band 0 among them, which no word reaches
       there, so it gave -2.300 % where the bands that the words reach leave about zero.
     - high
     - The hold is formed band by band: for every word from 20.0 to 28.0, the band that the
       search picks from the middle table at one of -40 and 125 C, with one count of slack,
       and the room that band leaves to its own edges at the other temperature. The drift of
       the bands run is printed beside it for information.
     - Project row ``temp_hold`` at tt, ss and ff, and ``tests/bands.test`` with an unreached
       band carrying the largest drift, known answers both ways, and missing or garbled edges
       that must fail. ``signoff sim`` of ``bands`` on branch commit 492014c gives 2.325 and
       4.769 % at tt (searched cold first), -0.015 and 1.033 % at ss, and 2.673 and 6.218 %
       at ff, the tt and ss figures equal to the review's. The clean-clone CI run of commit
       0fc461e, with the bias filters added since, gives 2.320 and 4.773, -0.015 and 1.025,
       and 2.675 and 6.216 %. Rule mended. The row missed at ss (-0.010 % in the run of
       commit 956fb22) until the band search's count was made twice as fine. The clean-clone
       CI run of commit 7ea6541 reads 0.610 and 1.663 % at ss. Met.
   * - V3
     - Low-supply tables were run only where the process was tt, and at 0.95 of the corner's
       supply, which is 1.197 V at ff. At ff and 1.14 V the band that W = 28.0 picks cold had
       no edges at 125 C, so the figure could not be formed.
     - high
     - The low supply is 1.14 V at every corner whose supply is above it (tt and ff), the
       middle table at 1.14 V is run at the corner's own temperature too, and each
       temperature's edges are run for every band that the search can pick at the other. A
       missing edge fails the bench.
     - ``temp_hold`` at tt and ff at 1.14 V, from the same runs: 1.147 and 3.556 % at tt, and
       -0.034 and 2.680 % at ff (band 7 going down, searched cold and run hot), and 1.148 and
       3.557 % at tt and -0.009 and 2.673 % at ff in the clean-clone CI run of commit
       0fc461e. The figure now forms at every case. With the search's count at 12.5 MHz the
       clean-clone CI run of commit 7ea6541 reads 1.580 and 3.996 % at tt and 0.420 and
       3.122 % at ff at 1.14 V. Met.
   * - V4
     - The hold level moved from 0.600 to 0.625 V passed ``make test`` with the stale 0.600 V in
       the logic sets, because the comparison took only the filter and the band frequencies and
       gains.
     - medium
     - ``scripts/compare_sets.tcl`` compares every value that the generator copies or changes.
       A value may differ from the fitted one by 1 % of the largest magnitude in its family (the
       names that differ only in a trailing index, such as the servo curve), or of its own
       magnitude where it has no family.
     - ``tests/compare_sets.test``: a hold level 25 mV high and a pump current 6 % high fail,
       both in one set and in a fitted corner set read through the whole check, and 0.5 % off
       passes. The step of ``make test`` that compares the committed sets with the sets fitted
       in the same sign-off run uses the same rule, and passed on the sets regenerated for the
       merged circuits in the clean-clone CI run of commit 0fc461e. Met.
   * - V5
     - On a fresh machine with HOME empty, ``make loop CORNER=tt LOOP_CYCLES=4`` installed
       gnuplot-nox, whose png terminal then crashed without a HOME, and reported gnuplot as
       still missing.
     - medium
     - The Makefile gives every target a fresh HOME when it is empty or unwritable, as
       ``.ci/run`` does, and ``scripts/install.sh`` reports a tool that dies on a signal when
       tried as a crash, with its signal and HOME.
     - Run once outside CI on commit 2b62518 in a fresh clone, after removing gnuplot-nox:
       ``make loop CORNER=tt LOOP_CYCLES=4`` with HOME empty installed gnuplot-nox, ran the
       four cycles (0 count errors) and wrote the plot. ``bash scripts/install.sh loop`` with
       HOME empty reports "gnuplot is installed but crashed on signal 11". The clean-clone CI
       run of commit 0fc461e passed with HOME empty. Met.
   * - V6
     - From the 3 ns start the model corrected faster than the transistors from the third cycle
       on, and ``model_agreement`` read 6.93, 10.56 and 5.01 % at tt, ss and ff, while the
       pump was fitted on offsets of 1.5 ns at most and within 50 mV of vdd/2.
     - medium
     - The pump was not the cause. The settling run, with the transistor pump, stayed within
       20 ps of the model's ten cycles, and the ring's frequency follows vc with a mean delay
       of 7.4, 10.4 and 5.1 ns at tt, ss and ff. The model's oscillator takes vc through two
       poles fitted on a 50 mV vc step, and the margin counts that delay. The pump model
       gained the output node's capacitance and the servo measured at five vc, and it is
       fitted and judged on trains to 3.5 ns of both signs at the vc where 20.0, 24.37 and
       28.0 lock.
     - ``model_agreement`` reads 2.36, 2.95 and 2.21 % and ``pump_model`` 6.74, 6.57 and
       5.32 % at tt, ss and ff (branch commits 0309ea5 and 0d1e5ba, ``signoff sim``). With the
       delay counted, ``phase_margin`` falls to 55.17, 55.73 and 55.75 degrees, and the lock
       time at ff rises from 9.60 to 17.92 us. The clean-clone CI run of commit 0fc461e gives
       ``model_agreement`` 2.62, 2.95 and 2.37 %, ``pump_model`` 6.74, 6.61 and 5.37 % and
       ``phase_margin`` 55.13, 55.72 and 55.68 degrees, with the bias filters added since. The
       servo's single lag is listed in ``signoff/pending``. Met.
   * - V7
     - A 1 us supply ramp with ``rst_n`` at its end leaves the band DAC 87 to 100 % short at
       the first search window.
     - high
     - ``rst_n`` stays low until vdd33 has been up 60 us.
     - ``bias_start``, schematic. Open.
