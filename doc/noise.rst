Noise budget
============

The random jitter of the output is budgeted at the word 24.37 at tt as a sum of independent
sources, each carried to the output through the closed loop. ngspice has no periodic noise
analysis and its devices are silent in a transient, so every figure here is an estimate from
simulated sensitivities and device noise on the schematic, not the jitter of a simulated run.
The command bench ``budget`` (``scripts/budget.py``) makes its own block simulations at the
corner through the cells that ``signoff`` writes, prints each source's jitter integrated from
10 kHz to 50 MHz and ``jitter_ps``, and writes the phase noise by source as
``phase_noise.txt`` in its run folder. The specification's rows ``jitter`` (at most 15 ps) and
``jitter_stretch`` (at most 10 ps) judge ``budget.jitter_ps`` at tt. ``make budget`` runs the
bench through ``signoff sim signoff/ortus.toml budget --corner tt``, draws
``doc/plots/phase_noise_tt.png`` and prints the table.

Method
------

Loop
~~~~

The loop is built from what the bench measures at the corner. The band is the one whose
frequency at the middle of vc lies nearest the word, as the search picks it, and three
transients of the oscillator (vc 0.45, 0.6 and 0.75 V at tt) give the lock vc and K_vco from a
quadratic in log frequency. R, C1 and C2 are fitted to the filter's admittance at 10 kHz and
100 MHz, and Icp is the mean of the pump's up and down currents at the lock vc, with the pump
biased from the bandgap. The open loop is

    G(s) = Icp K_vco Z(s) / (N s) exp(-s T_ref / 2)

with Z the filter and half a reference period of sampling delay, as the model's margin takes
it. A source reaches the output through one of four transfers:

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - Source
     - Transfer to the output phase
   * - reference
     - N G / (1 + G)
   * - oscillator phase
     - 1 / (1 + G)
   * - modulator, accumulated error in output cycles
     - 2 pi G / (1 + G)
   * - current into vc
     - Z 2 pi K_vco / (s (1 + G))

Ring
~~~~

The ring's impulse sensitivity function comes from 20 triangular kicks of 2 fC into ``o1a`` in
one transient of the oscillator as bench ``bands`` builds it (regulator, bandgap, replica,
band DAC, V-to-I, buffer and prescaler), at 200 steps a cycle. The kicks come 2.05 cycles
apart, so each lands a twentieth of a period later in the cycle than the one before. A second
transient takes the same kicks with the opposite sign, and half the difference of the two
runs' edge times is each kick's shift, which cancels the even-order error of the kick. The
edge right after a kick is still moving, so the shifts are solved from every rising and
falling edge at once with a common response that settles within a cycle. The other five
nodes take the same function, moved by the lag of their own waveform.

The device noise comes from ``.noise`` at 24 moments of one cycle before the first kick. At
each moment the ring alone is held with its six nodes at their voltages then and ``vtb``,
``vgp`` and ``vdd27`` at their means over the cycle. The white part is the noise of the six
nodes' short-circuit currents, each weighted by that node's sensitivity at that moment and
summed in the noise run, so that a device's noise reaching several nodes keeps its
correlation. It is averaged over the cycle. The flicker part is fitted to each device's current
into ``o1a`` as S = W + K/f and upconverted by the mean over the cycle of the sensitivity times
the square root of K, device by device, for each of the six nodes.

Bias and supply
~~~~~~~~~~~~~~~

The ring sees the rest of the oscillator only through ``vtb``, its loads' gate drive
(``vdd27`` less ``vgp``) and ``vdd27``. Four transients of the ring with its buffer and
prescaler loads and those nodes held give the frequency's sensitivity to each. The drive is
taken as one variable, because the replica moves ``vgp`` with ``vdd27`` and the two
sensitivities taken apart nearly cancel. The weighted sum of the three is the output of one
``.noise`` of the whole oscillator at its operating point at the lock vc, so that the noise of
every device of the bandgap, band DAC, V-to-I and replica reaches the frequency with the
replica's own response included. The weights are a noiseless probe outside the circuit. The
same sum gives the tuning gain, which is checked against the three transients (the bench
fails beyond a ratio of 0.5 to 1.5).

The supply pushing is the small difference of the drive's and the replica's response to
``vdd27``, and the probe's figure at the operating point differs from a transient with the
oscillator's supply 20 mV up. The regulator's noise on ``vdd27``, from its own ``.noise``
output, therefore goes through the larger of the two pushings.

Pump, filter and the pump's bend
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump and filter run in ``.noise`` at the lock vc, with vc held and the pump biased from
the bandgap, once with up and dn both on and once with both off. The noise with both on counts
for the detector's on time at zero error, from a transient of detector, pump and filter, and
for half the modulator's mean phase error, in which one source alone conducts. The filter
resistor's noise is its short-circuit current at vc.

The pump's charge is not a straight line in the offset. A train of 48 reference cycles of the
modulator's own phase errors at 24.37 is driven through the transistor detector, pump and
filter, and a cubic is fitted to the charge of each cycle against its offset. The quadratic and cubic part of
that cubic, applied to 262,144 cycles of the modulator, gives a charge in each cycle whose
spectrum enters as a current into vc.

Modulator
~~~~~~~~~

The modulator is the MASH 1-1 of the word 24.37 bit for bit (21-bit accumulators, the
fraction's lowest bit forced to 1), over 262,144 reference cycles. The spectrum of its
accumulated error, in output cycles, is taken in segments of 16,384 cycles, and reaches the
output through the divider's transfer. The closed form for white quantization,
S = 2 (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^2, is printed beside it as a check.

Assumptions
-----------

* The reference is outside the IP. Its phase noise is assumed to be -140 dBc/Hz at 10 kHz,
  falling 10 dB a decade to a floor of -155 dBc/Hz, as a 100 MHz crystal oscillator gives.
* The ring's device noise at each moment is that of a static operating point at the node
  voltages of that moment (quasi-static).
* Each device's flicker noise keeps one sign at each node over the cycle, and its flicker at
  different nodes is taken as uncorrelated. Its white noise is summed over the nodes with its
  correlation.
* The pump's noise with both sources on counts only while the pump conducts. The bend of the
  pump is static, and its memory of earlier cycles (the fit's residual of 0.32 fC rms) is left
  out.
* The sources are uncorrelated, and their variances add.
* Left out: the device noise of the detector, the divider chain and the output buffer, and of
  the prescaler beyond its supply current. The modulator's term covers the divider's phase
  steps only.

Results
-------

The figures below are from bench ``budget`` at tt in the clean-clone CI run of commit 956fb22,
on the schematic with the extracted prescaler, with 312.8 CPU s in the bench. The loop it built
had K_vco 894.3 MHz/V at band 7 and vc 0.6515 V, Icp 103.02 uA, R 2624 ohm, C1 173.95 pF and
C2 9.954 pF, which cross over at 1.494 MHz with 61.1 degrees of margin. The ring's sensitivity
reads 1.740e13 rad/C rms and 3.962e12 rad/C mean at 2.4447 GHz, and the free-running ring alone
gives -80.7 dBc/Hz at 1 MHz. The probe gives a tuning gain of 803.2 MHz/V against 894.3 MHz/V
from the transients, so the terms that reach the ring through ``vtb`` may read about 10 % low.
The supply pushing reads +0.195 GHz/V in the transient and -0.002 GHz/V through the probe.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - Source
     - Jitter (ps rms)
     - Share of the variance (%)
   * - band DAC
     - 20.56
     - 49.18
   * - replica
     - 14.82
     - 25.55
   * - ring, white
     - 10.08
     - 11.83
   * - V-to-I
     - 8.10
     - 7.64
   * - modulator (MASH 1-1)
     - 4.97
     - 2.88
   * - bandgap
     - 4.13
     - 1.99
   * - ring through vtb
     - 1.69
     - 0.33
   * - ring, flicker
     - 1.52
     - 0.27
   * - regulator
     - 1.14
     - 0.15
   * - pump
     - 1.13
     - 0.15
   * - filter resistor
     - 0.39
     - 0.02
   * - pump bend on the modulator
     - 0.35
     - 0.01
   * - oscillator loads and bench
     - 0.18
     - 0.00
   * - reference (assumed)
     - 0.08
     - 0.00
   * - total
     - 29.31
     - 100

The estimate misses the specification's 15 ps by about a factor of two. Before the bias
filters the bandgap's output current reached the ring's tails through the band DAC and the tail
mirror unfiltered, and the total was 85.96 ps, 79.87 ps of it from the bandgap (run of commit
baf265c by ``make budget``). The RC filters between the band DAC's and the V-to-I's input
diodes and their mirror gates bring the bandgap's term to 4.13 ps. What is left is the white
noise of the band DAC's own mirrors and of the replica, and the ring's own white noise.
Doubling the band DAC's legs, the tail diode and the V-to-I's return brought the total to
24.30 ps but moved ``temp_hold`` at tt, and was taken out again
(Design failures, Noise budget). The modulator's 4.97 ps matches the plan's 4.9 ps, and the
white closed form gives 4.973 ps.

.. image:: plots/phase_noise_tt.png
