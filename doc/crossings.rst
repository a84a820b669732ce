Crossings
=========

The specification's ranges allow corners that the three sign-off corners do not cover. Each
block's shortest bench is run once at these crossings, outside CI, and the results are kept
here. All figures below are from the schematic, run through ``signoff sim`` with a private
configuration that added the crossing as a corner. The crossings are:

* ss cold: ss process, 1.14 V and 3.135 V, -40 C, wcs passives and HBTs.
* ff hot: ff process at low supply (1.14 V and 3.135 V), 125 C, bcs passives and HBTs.
* passives against transistors: tt process, 1.2 V and 3.3 V, 27 C, wcs resistors with bcs HBTs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - Figure
     - ss cold
     - ff hot, low supply
     - passives against transistors
   * - ``ldo``
     - vbg, vdd27 at 0 and 30 mA, dropout, soft start
     - 1.2038 V, 2.710 and 2.708 V, 0.188 V, 4.33 us
     - 1.1915 V, 2.697 and 2.681 V, 0.184 V, 1.95 us
     - 1.1905 V, 2.681 and 2.679 V, 0.175 V, 4.22 us
   * - ``vco_buf``
     - duty cycle at 2.0 to 3.1 GHz
     - 46.9 to 47.6 %
     - 50.6 to 50.7 %
     - 49.3 to 49.8 %
   * - ``pfdcp``
     - static phase error, worst of three control voltages
     - 57.6 ps
     - 87.9 ps
     - 46.8 ps
   * - ``prescaler``
     - shortest pout pulse, count errors, largest Vce
     - 1.914 periods, 0, 1.099 V
     - not run
     - not run

The pump's middle hold level reads 0.594 V after 1 us at ss cold, against 0.57 V, because the
middle-tap switches are weak when cold. It is listed in ``signoff/pending``. The divider's bench
has not been run at any crossing.

Oscillator bands
----------------

The ``bands`` bench was run once at four crossings through ``signoff sim
benches/crossings.toml bands --corner NAME --samples 0``, which adds them as corners. Passives
against transistors is split in two here: ss devices with bcs passives (ss_bcs) and ff devices
with wcs passives (ff_wcs), both at 1.2 V, 3.3 V and 27 C. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss cold
     - ff hot, low supply
     - ss_bcs
     - ff_wcs
   * - fmin, band 0 at 0.35 V (GHz)
     - 1.1522
     - 1.7530
     - 1.4988
     - 1.3508
   * - fmax, band 15 at the top of vc (GHz)
     - 3.2699
     - 5.1414
     - 4.1788
     - 4.2247
   * - smallest overlap of adjacent bands (%)
     - 63.40
     - 54.77
     - 61.18
     - 67.57
   * - bands the search can visit (GHz)
     - 1.586 to 2.851
     - 2.001 to 3.099
     - 1.831 to 3.271
     - 1.905 to 3.161
   * - K_vco at W = 20.0, 24.37, 28.0 (MHz/V)
     - 737, 899, 950
     - 673, 826, 958
     - 690, 763, 883
     - 776, 945, 1096
   * - largest npn13G2 Vce in DC (V)
     - 1.225
     - 1.258
     - 1.267
     - 1.172
   * - ring loop gain at band 0, low vc
     - 7.14
     - 5.47
     - 6.72
     - 5.69
   * - smallest output swing (mV)
     - 104.3
     - 159.2
     - 133.3
     - 119.8
   * - CPU time (min)
     - 6.8
     - 12.8
     - 7.0
     - 6.8

Every crossing meets ``fout_low``, ``fout_high`` and ``band_overlap``, and every band that the
search can visit lies between 1.2 and 4.5 GHz. The output pulses that the bench prints are read
about 1.5 ns after the ring is kicked, before the AC coupling at the input of ``vco_buf`` has
settled, and they read low. At ss cold and at ss_bcs the top bands show 57.6 ps (band 15) and
58.1 ps (band 14), where the ``vco_buf`` bench itself gives 46.9 to 47.6 % duty cycle at ss cold
from 2.0 to 3.1 GHz. The park band is chosen from the ff table, where the same early reading
errs low by a few picoseconds (band 4 at ff reads 195.8 ps, and 199.4 ps in a run that started
measuring one cycle later).
