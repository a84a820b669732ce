Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not cover. Each
block's shortest bench is run once at these crossings, outside CI, and the results are kept
here. All figures below are from the schematic, run through ``signoff sim`` with a private
configuration that added the crossing as a corner. The crossings are:

* ss cold: ss process, 1.14 V and 3.135 V, -40 C, wcs passives and HBTs.
* ff hot: ff process at low supply (1.14 V and 3.135 V), 125 C, bcs passives and HBTs.
* passives against transistors: tt process, 1.2 V and 3.3 V, 27 C, wcs resistors with bcs HBTs.
* ss_bcs and ff_wcs: passives against transistors at the process corners, ss devices with
  bcs passives and ff devices with wcs passives, 1.2 V and 3.3 V, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 12 20 17 17 17 17 17

   * - Bench
     - Figure
     - ss cold
     - ff hot, low supply
     - passives against transistors, tt devices
     - ss_bcs
     - ff_wcs
   * - ``ldo``
     - vbg, vdd27 at 0 and 30 mA, dropout, soft start
     - 1.2038 V, 2.710 and 2.708 V, 0.188 V, 4.33 us
     - 1.1915 V, 2.697 and 2.681 V, 0.184 V, 1.95 us
     - 1.1905 V, 2.681 and 2.679 V, 0.175 V, 4.22 us
     - 1.2105 V, 2.726 and 2.723 V, 0.211 V, 2.05 us
     - 1.1901 V, 2.681 and 2.678 V, 0.151 V, 4.22 us
   * - ``vco_buf``
     - duty cycle at 2.0 to 3.1 GHz
     - 46.9 to 47.6 %
     - 50.6 to 50.7 %
     - 49.3 to 49.8 %
     - 48.2 to 49.2 %
     - 49.8 to 50.1 %

The ss_bcs and ff_wcs columns were run later than the others, on commit 5149ae7. The ``ldo``
run at both gave the same figures once the bandgap's PTAT copy was built from five instances.

Oscillator bands
----------------

The ``bands`` bench was run once at four crossings through ``signoff sim
benches/crossings.toml bands --corner NAME --samples 0``, which adds them as corners. Passives
against transistors is split in two here: ss devices with bcs passives (ss_bcs) and ff devices
with wcs passives (ff_wcs), both at 1.2 V, 3.3 V and 27 C. All figures are from the schematic,
run on commit ea8b685, with the ring tails, the replica tail and the bandgap's PTAT copy built
from separate instances.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss cold
     - ff hot, low supply
     - ss_bcs
     - ff_wcs
   * - fmin, band 0 at 0.35 V (GHz)
     - 1.1577
     - 1.7605
     - 1.5047
     - 1.3567
   * - fmax, band 15 at the top of vc (GHz)
     - 3.2863
     - 5.1548
     - 4.1958
     - 4.2399
   * - smallest overlap of adjacent bands (%)
     - 62.61
     - 54.86
     - 60.95
     - 67.92
   * - bands the search can visit (GHz)
     - 1.594 to 2.868
     - 2.010 to 3.115
     - 1.838 to 3.288
     - 1.915 to 3.177
   * - K_vco at W = 20.0, 24.37, 28.0 (MHz/V)
     - 729, 890, 939
     - 668, 818, 957
     - 685, 743, 872
     - 770, 937, 1086
   * - largest npn13G2 Vce in DC (V)
     - 1.225
     - 1.258
     - 1.267
     - 1.172
   * - ring loop gain at band 0, low vc
     - 7.05
     - 5.36
     - 6.61
     - 5.60
   * - smallest output swing (mV)
     - 102.8
     - 156.5
     - 131.1
     - 117.9
   * - wall time on one core (min)
     - 8
     - 14
     - 7.5
     - 7.5

Every crossing meets ``fout_low``, ``fout_high`` and ``band_overlap``, and every band that the
search can visit lies between 1.2 and 4.5 GHz. The output pulses that the bench prints are read
about 1.5 ns after the ring is kicked, before the AC coupling at the input of ``vco_buf`` has
settled, and they read low. At ss cold and at ss_bcs the top bands show 51.9 ps (band 15) and
58.9 ps (band 14), where the ``vco_buf`` bench itself gives 46.9 to 47.6 % duty cycle at ss cold
from 2.0 to 3.1 GHz. The park band is chosen from the ff table, where the same early reading
errs low by a few picoseconds (band 4 at ff reads 195.8 ps, and 199.4 ps in a run that started
measuring one cycle later).

Divider, detector and pump
--------------------------

The divider chain, the detector and the pump were run at the same four crossings through
``signoff sim benches/crossings.toml BENCH --corner NAME``, whose configuration adds them as
corners to the benches of ``benches/design.toml`` (``divider``) and ``signoff/ortus.toml``
(``prescaler``, ``prescaler_count`` and ``pfdcp``), without mismatch samples. All figures are
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 26 15 15 15 15

   * - Bench
     - Figure
     - ss cold
     - ff hot, low supply
     - ss_bcs
     - ff_wcs
   * - ``divider``
     - count, step, fdiv width and wclk errors
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
     - 0, 0, 0, 0
   * - ``divider``
     - least modulus setup and hold
     - 0.99 and 0.97 ns
     - 1.20 and 0.78 ns
     - 1.06 and 0.91 ns
     - 1.33 and 0.65 ns
   * - ``divider``
     - fdiv delay, and its spread over the moduli
     - 193 ps, 5.1 ps
     - 135 ps, 2.7 ps
     - 173 ps, 4.5 ps
     - 119 ps, 2.4 ps
   * - ``prescaler``
     - shortest pout pulse at 2.0 and 3.1 GHz
     - 1.907 periods
     - 1.826 periods
     - 1.877 periods
     - 1.825 periods
   * - ``prescaler``
     - count errors with phase steps
     - 0
     - 0
     - 0
     - 0
   * - ``prescaler``
     - largest npn13G2 Vce in DC
     - 1.099 V
     - 1.097 V
     - 1.106 V
     - 1.123 V
   * - ``prescaler_count``
     - count errors at 1.2 and 4.5 GHz
     - 0
     - 0
     - 0
     - 0
   * - ``pfdcp``
     - static phase error, worst of three control voltages
     - 13.2 ps
     - 31.8 ps
     - 10.9 ps
     - 14.0 ps
   * - ``pfdcp``
     - shortest up or down pulse
     - 420 ps
     - 288 ps
     - 384 ps
     - 250 ps
   * - ``pfdcp``
     - largest hold level error
     - 8.41 mV
     - 4.28 mV
     - 6.48 mV
     - 9.44 mV
   * - ``divider``
     - CPU time (min)
     - 16.2
     - 11.6
     - 10.0
     - 9.9
   * - ``prescaler``
     - CPU time (min)
     - 7.8
     - 9.8
     - 6.7
     - 8.8
   * - ``prescaler_count``
     - CPU time (min)
     - 2.7
     - 3.1
     - 2.1
     - 2.9
   * - ``pfdcp``
     - CPU time (min)
     - 1.1
     - 1.0
     - 1.0
     - 0.9

Every block counted, stepped and held its levels at every crossing, and every project row on
these benches was met there. At ff hot the prescaler bench's rest run, its 2.0 GHz run and the
1.2 GHz count, and at ff_wcs the 2.0 GHz run, stalled in the source follower's HBT at 10 ps
steps and completed at 5 ps. The prescaler rows of this table come from the earlier drive, a
follower whose base swung 0.3 V with 40 ps edges, on the prescaler before its hold-side clock
devices were doubled, and are replaced at ss cold by the runs below. The pump's figures are
from its hold string at half the first resistance. With the first string and the refitted filter the low hold level at ss cold was
17.8 mV off its tap 1 us after the code was set. The middle level reads 0.575 V at ss cold
against its tap of 0.570 V.

Prescaler driven by the ring
----------------------------

Both prescaler benches drive the prescaler from the ring itself, tuned at the corner, and
from a sine at the levels of the ring's last stage at a count frequency that the ring can't
reach. They were run at ss cold, the crossing with the smallest swing, through ``signoff sim
benches/crossings.toml BENCH --corner ss_cold --samples 0``. The other crossings were not run
with this drive. All figures are from the schematic, ``prescaler`` on commit 981f76e and
``prescaler_count`` on commit 379740e, whose counting runs are the same.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ``prescaler``
     - ``prescaler_count``
   * - ring at band 0, 0.35 V and band 15, 0.79 V
     - 1.1589 and 3.2941 GHz, 103.0 and 195.5 mV
     - 1.1589 and 3.2941 GHz, 103.0 and 195.5 mV
   * - low run: drive, frequency, swing at ``ip``
     - ring, band 8, 1.9924 GHz, 145.1 mV
     - ring, band 0, 1.1942 GHz, 105.4 mV
   * - high run: drive, frequency, swing at ``ip``
     - ring, band 15, 3.0883 GHz, 187.7 mV
     - sine, 4.5000 GHz, 193.0 mV
   * - shortest pout pulse
     - 1.936 and 1.902 periods
     -
   * - count errors
     - 0
     - 0
   * - largest npn13G2 Vce in DC
     - 1.103 V
     -
   * - largest vdd27 current
     - 5.252 mA
     -
   * - CPU time (min)
     - 6.6
     - 3.4

The ring gives 103 to 196 mV at ``ip`` here, against about 300 mV from the earlier drive.
At 4.5 GHz the count is driven by the sine, which the ring can't reach at ss. The CPU times are
user times on a machine shared with other runs.


Drawn prescaler
---------------

Bench ``prescaler`` was run again at the four crossings on the drawn prescaler of commit
7402acd, through ``signoff sim benches/crossings.toml prescaler --corner NAME --samples 0``.
The configuration includes ``signoff/ortus.toml``, whose prescaler cell has its layout, so each
run simulates the netlist extracted from that commit's layout, with the ring's own drive and the
resized step input. The ring, the bandgap and the divider are their schematics.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss cold
     - ff hot, low supply
     - ss_bcs
     - ff_wcs
   * - shortest pout pulse (periods)
     - 1.908
     - 1.727
     - 1.839
     - 1.674
   * - count errors with phase steps
     - 0
     - 0
     - 0
     - 0
   * - largest npn13G2 Vce in DC (V)
     - 1.100
     - 1.137
     - 1.119
     - 1.158
   * - largest vdd27 current (mA)
     - 5.768
     - 8.264
     - 7.630
     - 6.851
   * - largest vdd12 current (mA)
     - 0.173
     - 0.194
     - 0.172
     - 0.183
   * - smallest bias (uA)
     - 9.562
     - 11.171
     - 11.599
     - 9.357
   * - CPU time (min)
     - 4.7
     - 3.7
     - 3.8
     - 4.0

Every crossing meets ``prescaler_pulse``, ``prescaler_step_count`` and ``prescaler_vce``. At
ff_wcs the ring ran at 1.9928 GHz (band 5) and 3.0849 GHz (band 12), with 151.5 and 190.0 mV
at ``ip``, and the shortest pulses were 1.784 and 1.674 periods. ff hot at low supply draws the
most from vdd27, 8.264 mA at 125 C, which the supplies' sizing takes (doc/layout.rst, Wiring).

Bench ``prescaler_count`` was run the same way on the same commit. It counted every cycle at
ff hot, ss_bcs and ff_wcs at 1.2 and 4.5 GHz (0 errors, 2.0 to 2.6 CPU minutes each). At ss
cold the 1.2 GHz run (ring at 1.1940 GHz, 105.7 mV at ``ip``) counted 10 cycles with no error,
but at 4.5 GHz, driven by a sine of 191.7 mV at ``ip`` because the ring reaches only 3.29 GHz
there, pout gave no cycle at all, so the bench stopped with no figure. The layout of commit
80ff362, before the wiring was matched, gave the same (no cycle, 192.4 mV at ``ip``), while the
schematic counted this run without error (commit 379740e, above). The miss is recorded in
doc/failures.rst and signoff/pending.
