Design review findings
======================

The plan was reviewed twice before any circuit existed. Each finding below was worked as a
concrete failing case by reading the plan and the specification; none was simulated at the time.
The table keeps the fix that was made and the test or run that covers it. A state of *open* means
that the covering run does not exist yet or does not pass yet, and the finding is then also listed
in ``signoff/pending``.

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
     - Model bench at 24.37 and 24.0. Open, the model is not built.
   * - R2
     - At ss the control voltage tops out at 0.79 V, so band 15 barely reaches 2.8 GHz with the
       plan's spread.
     - high
     - Bands sized at tt from the ss ceiling: band 0 at 0.35 V at most 1.55 GHz, band 15 at
       0.79 V at least 3.7 GHz, 125 MHz steps.
     - ``bands`` at every corner. At tt band 0 reads 1.514 GHz at 0.35 V and band 15 reads
       4.056 GHz at 0.79 V. Met at tt and ss, but band 0 reads 2.079 GHz at ff, listed.
   * - R3
     - At ff and 20.0 band 0 reads 4 counts fast with the control voltage held mid-range, and a
       fixed count limit raised a false calibration failure.
     - high
     - An end band is recounted with the control voltage held at that end of its range, and the
       pump holds three levels.
     - Logic bench cases at ff 20.0 and ss 28.0. Open, the logic is not built. The pump's
       three hold levels exist.
   * - R4
     - Locked at 24.37, feedback edges sit within 410 ps of the reference edges, so sampling the
       reference on fdiv misses toggles and a count read on reference edges wanders by one.
     - high
     - ``lordet`` samples a ref/2 toggle on ``wclk``, and ``lockdet`` reads its count on
       reference falling edges with a tolerance of one.
     - Logic bench lock case of 10,000 periods. Open, the logic is not built. ``wclk`` exists
       in ``divctl``.
   * - R5
     - At ff band 15 reaches 4.4 GHz and the search can visit it, beyond the prescaler's
       first rating.
     - high
     - The dividers count from 1.2 to 4.5 GHz, and the search divides with no phase steps.
     - ``prescaler`` bench counting at 1.2 and 4.5 GHz: no count error at tt, ss and ff.
   * - R6
     - With the reference stopped, ``locked`` stayed high and the status could not be read.
     - medium
     - ``lor`` clears ``locked`` at once, flags are sticky, and registers have their own clock.
     - Logic bench. Open, the logic is not built.
   * - R7
     - At ff a park band of 9 gives a 138 ps high time.
     - medium
     - The park band is clamped to 0 to 5 with a sticky ``cfg_err``.
     - Logic bench and model ``lor_park_pulse``. Open, neither is built.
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
     - ``budget``. Open, the budget is not built.
   * - R10
     - A 50 uA pump code with low oscillator gain at 28.0 gives 54 degrees of margin.
     - medium
     - Pump codes run from 75 to 125 uA.
     - ``cp`` gives 76, 100, 112 and 123 uA at tt for its four codes. The model's margin at
       the lowest code is open, the model is not built.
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
     - ``bands`` prints its largest Vce from ``.op`` (1.21, 1.19 and 1.28 V at tt, ss, ff).
       ``prescaler`` reads it from held DC states in a transient, because ``.op`` leaves its
       latches balanced (1.09 V at every corner).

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
     - Open. Band 4 at vc 0.6 V drifts by about -1430 ppm/C at tt (2.679 GHz at -40 C,
       2.110 GHz at 125 C), so the case holds and is listed.
   * - S2
     - At ff and 20.0 the recount must hold the control voltage at the low end, but the pump
       could only hold vdd12/2, so a reachable word failed calibration.
     - high
     - The pump's hold has two bits: free, low end, middle and high end, from a vdd12 divider.
     - Fixed. ``pfdcp`` reads 0.357, 0.605 and 0.845 V for the three hold codes at tt.
   * - S3
     - With the reference dead at reset release, the LDO never starts, ``wclk`` never runs and
       ``lor`` is never raised.
     - high
     - The LDO is enabled from ``rst_n`` and ``lor`` is set during reset until ``wclk`` runs
       and four reference edges arrive.
     - Open, the logic is not built.
   * - S4
     - The 25-bit word needs two 16-bit writes, and either order can pass through a clamped
       value or a false ``cfg_err``.
     - medium
     - The low half waits in a shadow register and the high-half write checks and moves all
       25 bits at once.
     - Open, the register block is not built.
   * - S5
     - Power measured at 24.37 leaves out the logic and the ring's extra current at 2.8 GHz.
     - medium
     - Measure power in a locked run at 28.0 and add the routed logic's power.
     - Open. ``power`` is measured at 24.37 with only the modulator co-simulated.
