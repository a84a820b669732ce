Prescaler layout
================

The prescaler is drawn by ``scripts/prescaler_layout.tcl``, which Magic runs in batch
(``make prescaler-gds``). The script reads the devices, their sizes and their nets from
``analog/prescaler.sp``, so a resized schematic is drawn again as it stands. It writes
``build/gds/prescaler.gds``, which is built in every checkout and never committed.
``make prescaler-layout`` draws it, runs signoff's drc, lvs and pex checks on
``signoff/prescaler.toml`` and writes the extracted netlist ``build/extracted/prescaler.spice``.

Devices
-------

Every device is a kit device. Each emitter of an npn13G2 is one copy of the kit's own cell from
its primitive cell library, read with ``gds readonly true``, so a tail of five emitters is five
cells in parallel. The resistors, the MOS and the MIM come from Magic's device generators. The
resistors are straight (``bar 0``, no guard ring), and each MOS finger is a device of its own,
which LVS adds back to the schematic's width. The pmos sit in their own well rings, tied to their
bodies. The logic cells are the kit's standard cells, abutted in one strip for each group.

The kit's npn13G2 cell draws a p+ ring around each device without contacts. The script
contacts every ring with a cell of its own and covers it with metal1, joins the rings of
neighbouring devices, and takes each run of joined rings to vss at its first device. Every HBT
thus has its own substrate tie around it, besides the ptap cell at the start of each group.

Three kinds of shape are small cells of the script's own, written in GDS and read back
read-only. One is the ring contact just described, another the EXTBlock layer (111/0) over each
rppd, which Magic leaves out of its GDS. The third is every via, since Magic puts the cut of a
painted via on a fixed grid and writes a single via off that grid with no cut.

Floorplan
---------

The devices stand in five rows, each hanging from a routing channel above it. A group is one
latch, follower pair or stage, and its devices stand together, so that a net's track runs only
between its own pins or out to its spine.

.. list-table::
   :header-rows: 1
   :widths: 10 45 25 20

   * - Row
     - Groups
     - Devices, from bottom (um)
     - Channel tracks
   * - 1
     - bias mirror and reference, first divide by two (``lm``, ``ls``), its followers
     - 0 to 41
     - 22
   * - 2
     - second divide by two (``qm``, ``qs``), phase select (``sa``, ``sb``), their followers
     - 78 to 146
     - 42
   * - 3
     - select levels (``pick``), phase mux, clock gate (``st``, ``ag``) and their followers
     - 209 to 311
     - 49
   * - 4
     - target code (``tam`` to ``tbs``), step input
     - 383 to 484
     - 36
   * - 5
     - CML to CMOS (``sp``, ``sn``, the lv pair and mirror, the output inverters)
     - 540 to 551
     - 15

The CML to CMOS stage has a row of its own. Its 5.6 kOhm level shift and lv pair did not follow
1.125 GHz while they shared the tall channel of row 4 (Design failures, Prescaler).

Matching
--------

Each latch is placed as a symmetric group: its load on the p side, the p data and hold pairs,
the clock pair and tail in the middle, then the n side in mirror order. Every tail emitter is
its own cell beside the others, and both loads of a latch are single straight resistors of the
schematic's lengths (one 1 % long, as drawn in the schematic). Followers and their pull-downs are
placed as mirrored pairs in the same way. The tails of a row share one base line (``bias``) on
its own track.

The two sides of every pair are drawn to the same length. In each channel both tracks of a pair
run over the same span, and a pair's two spines cover the same rows and the same height, the
shorter one with a dummy end. The n side's track lies two tracks above the p side's, so its
risers are longer. The script adds the shortfall of each track's risers against the longest in
its group as a dummy length at the track's far end, since a 0.2 um metal2 riser and a 0.3 um
metal3 track carry about the same capacitance a micrometre. Two pairs of about the same span
share each block of four tracks, so that both sides of a pair have neighbours of about the same
length.

The four quadrature phases of the second divide by two (``i_p``, ``qb_p``, ``i_n``, ``qb_n``)
feed the phase mux directly. A skew between them is a fractional spur, because every phase step
must be exactly one oscillator period. They are matched as one group of four by the same
rules, and in rows 2 and 3 they take a block of their own in which each phase track lies
between two vss shields. The phases then couple to each other only where their spines run
side by side (``i_p`` to ``i_n`` 3.5 fF, ``qb_p`` to ``qb_n`` 2.0 fF, any other two under
0.5 fF), and to no clock line.

Wiring
------

Every pin is brought up on metal2 to its net's track in the channel above its row. The tracks
are metal3, 0.3 um wide and 1.0 um apart, and the pairs are interleaved (a_p, b_p, a_n, b_n), so
that no track lies beside its own pair's other side. A net that has pins in more than one row,
and every port, has a metal4 spine across its rows, at least 2 um from any other. The phase
shields are metal3 tracks run from the vss spine to the far end of the phase tracks. Wire
resistance is not extracted.

The supplies are sized for electromigration at 125 C. The kit's process specification (section
2.15) allows 2 mA/um on Metal2 to Metal5 and 0.4 mA a via for 11 years at 105 C. It gives no
figure for 125 C, so both are halved here (Black's law with a current exponent of 2 and 0.9 eV
gives a factor of 0.5), which leaves 1 mA/um and 0.2 mA a cut. The currents are from bench
``prescaler`` (largest of the rest states and the stepping runs, at the sign-off corners and
the crossings of doc/crossings.rst) and, for one row, from the share of the tail and follower
currents of the schematic that the row holds.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 18 20

   * - Supply
     - Current
     - Track (metal3)
     - Spine (metal4)
     - Cuts, track to spine
   * - ``vdd27``
     - 8.26 mA at the ff hot crossing (125 C, 1.14 V), 7.44 mA at ff, 7.22 mA at tt and
       6.40 mA at ss, and about 2.7 mA in row 3 alone
     - 3.0 um
     - 10 um
     - 95 via3
   * - ``vss``
     - the same, and the vdd12 current
     - 3.0 um
     - 10 um
     - 95 via3
   * - ``vdd12``
     - 0.23 mA at ff, 0.18 mA at tt, 0.16 mA at ss
     - 1.2 um
     - 2 um
     - 6 via3

Every supply riser is 0.5 um wide and ends in three via2 cuts on its track (0.6 mA), which
covers the largest current of one device, 0.43 mA through a load of the first divide by two.
The devices' own contacts are as the kit's cells and Magic's generators draw them. A resistor
head has one via1 and an npn13G2 collector one via1 to the riser, which is 0.2 mA at 125 C by
the rule above, against up to 0.43 mA in the first divider's loads and tails and 0.32 mA in a
mux follower's collector.

Ports
-----

Every port is labelled on its metal4 spine in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Label at (um)
   * - ``vdd27``
     - Metal4
     - (-11.0, 68.1), supply spine at the left edge
   * - ``vdd12``
     - Metal4
     - (-4.0, 531.6), supply spine at the left edge
   * - ``vss``
     - Metal4
     - (-22.0, 71.5), supply spine at the left edge
   * - ``ip``
     - Metal4
     - (315.2, 43.4), over row 1 at the first latch's clock pairs
   * - ``in``
     - Metal4
     - (348.8, 43.4), over row 1 at the first latch's clock pairs
   * - ``ib``
     - Metal4
     - (60.8, 55.1), over row 1 at the bias mirror
   * - ``step``
     - Metal4
     - (360.0, 503.5), over row 4 at the step input
   * - ``pout``
     - Metal4
     - (118.4, 565.0), over row 5 at the output inverter

Results
-------

The figures below are from the layout of commit 7402acd, extracted by ``make
prescaler-layout`` (``build/extracted/prescaler.spice``). The figures before are the same
extraction on commit 80ff362, whose layout is that of the clean-clone CI run of commit 956fb22.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - Size
     - 484.0 x 573.8 um, 0.278 mm2 (``prescaler.area_um2``), from 457.6 x 544.4 um and
       0.249 mm2
   * - drc
     - clean in the kit's KLayout deck (antenna rules are not run)
   * - lvs
     - matches ``analog/prescaler.sp`` without its estimated wire loads
   * - Wiring capacitance
     - 3720 fF in all (``prescaler.wiring_fF``): 2020 fF from signal nets to the supplies,
       914 fF between signal nets and 786 fF between the supplies (3133 fF before: 1720, 789
       and 624 fF)
   * - First divider
     - tails (``lm_s``, ``ls_s``) 26 and 29 fF, ``ip`` and ``in`` 21.2 and 21.1 fF
   * - Step input
     - ``req_s`` 26 fF, ``step_buf`` and ``step_inv`` 23 and 19 fF
   * - CML to CMOS
     - ``cv_out`` 16 fF
   * - Select levels
     - ``pick_*`` 22 to 23 fF, against the 2 fF that the schematic estimated

The quadrature phases, extracted wiring capacitance of each net in fF:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Layout
     - ``i_p``
     - ``qb_p``
     - ``i_n``
     - ``qb_n``
   * - before (80ff362)
     - 34.0
     - 37.4
     - 40.0
     - 42.4
   * - now (7402acd)
     - 52.6
     - 52.0
     - 52.3
     - 51.6

The spread among the phases fell from 8.4 fF (22 % of their mean) to 1.0 fF (1.9 %). Each
phase carries about 15 fF more than the mean before, most of it to its shields.

The two sides of each pair, extracted wiring capacitance in fF, and the n side's excess over
the p side as a share of their mean:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Pair
     - before, p and n (fF)
     - before (%)
     - now, p and n (fF)
     - now (%)
   * - ``pre``
     - 17.2 and 22.2
     - +25.3
     - 27.3 and 27.5
     - +0.7
   * - ``half``
     - 17.6 and 26.5
     - +40.5
     - 31.4 and 31.1
     - -1.0
   * - ``half_lo``
     - 44.0 and 54.3
     - +20.9
     - 71.5 and 72.1
     - +0.8
   * - ``qb``
     - 37.4 and 42.4
     - +12.6
     - 52.0 and 51.6
     - -0.7
   * - ``i``
     - 34.0 and 40.0
     - +16.4
     - 52.6 and 52.3
     - -0.5
   * - ``sel_a``
     - 27.4 and 28.7
     - +4.4
     - 32.7 and 33.0
     - +0.8
   * - ``sel_b``
     - 23.6 and 23.2
     - -2.0
     - 27.0 and 27.3
     - +1.3
   * - ``sel_a_lo``
     - 45.2 and 52.2
     - +14.3
     - 56.7 and 57.9
     - +2.0
   * - ``sel_b_lo``
     - 57.1 and 56.2
     - -1.6
     - 61.5 and 58.2
     - -5.6
   * - ``mux``
     - 34.9 and 40.1
     - +13.9
     - 53.2 and 51.4
     - -3.4
   * - ``mux_lo``
     - 32.3 and 31.2
     - -3.4
     - 39.5 and 38.5
     - -2.5
   * - ``req``
     - 33.5 and 32.0
     - -4.8
     - 35.7 and 34.4
     - -3.6
   * - ``held``
     - 12.5 and 13.3
     - +6.5
     - 24.3 and 23.2
     - -4.9
   * - ``held_lo``
     - 6.3 and 10.2
     - +47.2
     - 20.1 and 20.2
     - +0.5
   * - ``gate``
     - 11.4 and 9.4
     - -19.6
     - 22.9 and 21.6
     - -5.9
   * - ``gate_lo``
     - 44.3 and 50.7
     - +13.4
     - 64.2 and 67.5
     - +5.0
   * - ``pend_a``
     - 13.5 and 18.4
     - +31.1
     - 18.0 and 16.6
     - -8.5
   * - ``next_a``
     - 37.8 and 46.7
     - +20.9
     - 50.0 and 49.4
     - -1.1
   * - ``pend_b``
     - 14.4 and 18.7
     - +25.6
     - 18.2 and 20.0
     - +9.5
   * - ``next_b``
     - 47.5 and 58.2
     - +20.2
     - 70.1 and 70.9
     - +1.1
   * - ``ip``, ``in``
     - 11.4 and 17.2
     - +40.6
     - 21.2 and 21.1
     - -0.5
   * - ``cv_gp``, ``cv_gn``
     - 12.9 and 10.9
     - -17.1
     - 12.2 and 13.5
     - +10.1

Eighteen of the 22 pairs are now within 5 %. ``pend_a`` (-8.5 %), ``pend_b`` (+9.5 %),
``cv_gp`` and ``cv_gn`` (+10.1 %), ``gate`` (-5.9 %) and ``sel_b_lo`` (-5.6 %) are not. Their
residue is from neighbours of unequal length at the edges of a block of four tracks (for
``pend_b_n`` 5.1 fF to ``gate_lo_p``, which ``pend_b_p`` lacks) and from the riser lengths in
row 5. Matching the spans has raised the clock lines: ``half_lo`` from 44 and 54 to 72 and
72 fF, ``gate_lo`` from 44 and 51 to 64 and 67 fF.

The extracted prescaler is simulated by bench ``prescaler`` in ``signoff/prescaler.toml``,
driven by the ring and biased from the bandgap as in the product, and loaded by the divider.
The ring, its bias and the divider are their schematics, so signoff does not yet count the
row as judged on a layout there. Every bench of ``signoff/ortus.toml`` that holds the prescaler
simulates the same extracted netlist.

The bench figures below are from ``signoff sim signoff/prescaler.toml prescaler --corner C``
and ``signoff sim signoff/ortus.toml prescaler_count --corner C``, run one at a time on one
core on commit 7402acd, each on the netlist extracted from that commit's layout.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ff
     - layout of 956fb22, tt / ss / ff
   * - ``prescaler.min_pulse_ratio`` (periods)
     - 1.749
     - 1.794
     - 1.602
     - 1.730 / 1.778 / 1.588
   * - ``prescaler.count_errors``
     - 0
     - 0
     - 0
     - 0 / 0 / 0
   * - ``prescaler_count.count_errors``
     - 0
     - 0
     - 0
     - 0 / 0 / 0

The column of the earlier layout is from the clean-clone CI run of commit 956fb22, and the
schematic gave 1.852, 1.871 and 1.784 periods in that of commit 0fc461e. The locked row
``prescaler_pulse`` holds at every corner, and every count holds. The largest npn13G2 Vce
is 1.140, 1.146 and 1.091 V at tt, ss and ff. The first drawn prescaler
driven by the ring (commit 4cc2f65) took six steps a cycle late at ss. On an earlier layout
(commit 454e03c), driven by the former 0.3 V source, the wiring of the step input's nets alone
had set such misses, and two re-routes made them worse. The step input now has x4 buffers and a
pair at twice the current into half the load (Design failures, Prescaler).

The picture below is drawn from the GDS by ``scripts/plot_layout.tcl`` (``make
prescaler-plot``), each shape as its bounding box: active green, poly red, resistors brown,
metal1 blue, metal2 violet, metal3 teal, metal4 orange and the MIM dark grey. Magic's own plot
comes out blank in batch, where it loads no colours.

.. image:: plots/prescaler_layout.png
   :alt: The prescaler's five rows, each below its channel of metal3 tracks
