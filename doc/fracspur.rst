Fractional spurs
================

The fractional spurs are measured on the behavioural model at tt, fitted to schematic runs
of the blocks at the corner as bench ``model`` fits it (divider chain, detector, pump with its
trains, filter, and oscillator bands 0, 7 and 15 with the regulator, bandgap, buffer and
prescaler). The modulator is ``rtl/mash2.sv``, co-simulated in Icarus through
``benches/mash2_cosim.sv`` and started from its zero state (sample 0), so every run is
repeatable and no seed is drawn.

Each word runs alone from lock. Its band and vc come from the fitted band table, the
reference is placed on the first fdiv edge after 4 ns, and the detector is enabled 2 ns
before it. After 3 us of settling, the oscillator's phase less that of the ideal carrier at
W times 100 MHz is read on a 1 ns grid over a whole number of reference cycles. Its
least-squares line is taken off and the record is weighted by a Hann window. The spur is the
largest bin below 100 MHz, as a sideband of narrowband phase modulation, 20 log10 of half the
phase amplitude in radians. The reference frequency and its harmonics belong to the reference
spur (row ``ref_spur``) and are not searched.

.. list-table::
   :header-rows: 1

   * - Run
     - Words
     - Reference cycles
     - Bin width
   * - bench ``fracspur`` in CI (``tclsh benches/fracspur.tcl``)
     - 24.015625, 24.03125, 24.515625
     - 1024
     - 97.66 kHz
   * - ``make sweep-frac`` (bench ``sweep_frac`` of ``benches/design.toml``)
     - 22 words, listed below
     - 2048
     - 48.83 kHz

Every word of the sweep but 24.37 has a fraction that is a multiple of 1/256 or coarser, so its
tones fall on bins. A tone midway between two bins reads up to 1.42 dB low under the Hann
window. The modulator adds a forced least significant bit, so the fraction in use is
(2F + 1)/2^21 for a 20-bit fraction F, which moves each tone by under 50 Hz.

Results
-------

The stretch goal of the specification is a worst fractional spur of -40 dBc.

Bench ``fracspur``, ``signoff sim signoff/ortus.toml fracspur --corner tt`` on commit 19cf753,
377 CPU s (the bench's own count, 307 s of it in the fit):

.. list-table::
   :header-rows: 1

   * - Word
     - Band
     - Worst spur (dBc)
     - Offset (MHz)
   * - 24.015625
     - 7
     - -32.23
     - 3.9062
   * - 24.03125
     - 7
     - -29.84
     - 4.6875
   * - 24.515625
     - 7
     - -31.80
     - 2.3438

The worst, -29.84 dBc at W = 24.03125, misses the goal by 10.2 dB.

``make sweep-frac`` on commit 19cf753, 1403 CPU s (336 s of it in the fit) and 27.3 minutes
of wall time on a shared machine:

.. list-table::
   :header-rows: 1

   * - Word
     - Band
     - Worst spur (dBc)
     - Offset (MHz)
   * - 20.015625
     - 4
     - -33.66
     - 1.5625
   * - 21.015625
     - 5
     - -37.41
     - 2.3926
   * - 22.015625
     - 6
     - -35.35
     - 0.0488
   * - 23.015625
     - 6
     - -30.44
     - 0.0488
   * - 24.015625
     - 7
     - -36.44
     - 1.5625
   * - 25.015625
     - 8
     - -34.29
     - 0.0488
   * - 26.015625
     - 8
     - -34.67
     - 0.0977
   * - 27.015625
     - 9
     - -33.03
     - 1.5625
   * - 24.00390625
     - 7
     - -38.10
     - 0.3906
   * - 24.0078125
     - 7
     - -35.16
     - 0.7812
   * - 24.03125
     - 7
     - -36.29
     - 1.6113
   * - 24.0625
     - 7
     - -32.41
     - 3.0762
   * - 23.984375
     - 7
     - -35.50
     - 1.5625
   * - 23.96875
     - 7
     - -34.93
     - 1.6113
   * - 27.984375
     - 10
     - -32.62
     - 1.5625
   * - 20.515625
     - 4
     - -34.28
     - 0.0977
   * - 24.484375
     - 7
     - -36.26
     - 0.1465
   * - 24.5078125
     - 7
     - -38.54
     - 2.6855
   * - 24.515625
     - 7
     - -36.37
     - 0.0977
   * - 24.53125
     - 7
     - -35.20
     - 1.5137
   * - 27.515625
     - 9
     - -37.33
     - 0.1465
   * - 24.37
     - 7
     - -37.30
     - 0.0488

The worst of the sweep, -30.44 dBc at W = 23.015625, misses the goal by 9.6 dB, and no word
of the sweep meets it. No word failed.

Notes on the figures
--------------------

The lines do not stand still over the record. The forced least significant bit makes the
second accumulator's pattern drift through its whole range over about 2000 reference cycles
for fractions near 1/64 and 1/32. At W = 24.03125 the line at 4.6875 MHz reads -29.84 dBc over
the first 1024 cycles after the settling, and the same run's next 1024 cycles read -34.69 dBc at
1.6602 MHz with no line at 4.6875 MHz left (-48.43 dBc there over all 2048 cycles). A figure
therefore holds for its own record length and start. The drift itself appears in the lowest
bins, 48.8 to 146 kHz, which are the worst bins of nine words of the sweep. Where no line stands
out, the worst bin holds the modulator's quantization noise that falls into it, so the figure
is an upper bound on a discrete spur at that bin width.

The floor of the measurement was checked once outside CI at W = 24.0, where the modulator's
output stays at 24 over the whole run, with the parameter set ``tests/cases/model_tt.txt`` and
the bench's own procedure over 1024 cycles: the worst bin read -84.80 dBc at 0.1953 MHz, so the
settling, the window and the straight-line fit leave no more than that.
