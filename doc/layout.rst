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

Two kinds of shape are small cells of the script's own, written in GDS and read back read-only.
One is the EXTBlock layer (111/0) over each rppd, which Magic leaves out of its GDS. The other is
every via, since Magic puts the cut of a painted via on a fixed grid and writes a single via off
that grid with no cut.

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
     - 74 to 143
     - 37
   * - 3
     - select levels (``pick``), phase mux, clock gate (``st``, ``ag``) and their followers
     - 195 to 297
     - 44
   * - 4
     - target code (``tam`` to ``tbs``), step input
     - 359 to 461
     - 36
   * - 5
     - CML to CMOS (``sp``, ``sn``, the lv pair and mirror, the output inverters)
     - 512 to 524
     - 15

The CML to CMOS stage has a row of its own. Its 5.6 kOhm level shift and lv pair did not follow
1.125 GHz while they shared the tall channel of row 4 (Design failures, Prescaler).

Matching
--------

Each latch is placed as a symmetric group: its load on the p side, the p data and hold pairs,
the clock pair and tail in the middle, then the n side in mirror order. Every tail emitter is
its own cell beside the others, and both loads of a latch are single straight resistors of the
schematic's lengths (one 1 % long, as drawn in the schematic). Followers and their pull-downs are
placed as mirrored pairs in the same way.

The wiring is not matched. The two sides of a pair run on tracks at about the same height, but
their lengths and neighbours differ, and the n side of most pairs carries 5 to 20 % more wiring
capacitance than the p side (table below).

Wiring
------

Every pin is brought up on metal2 to its net's track in the channel above its row. The tracks
are metal3, 0.3 um wide and 1.0 um apart, and the supplies are 1.2 um wide. The two sides of
each pair are interleaved with another pair (a_p, b_p, a_n, b_n), so that no track lies beside
its own pair's other side. A net that has pins in more than one row, and every port, has a
metal4 spine across its rows, at least 2 um from any other. The supply spines are 2 um wide at
the left edge. Wire resistance is not extracted, and the supplies are not sized for current.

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
     - (-9.0, 68.1), supply spine at the left edge
   * - ``vdd12``
     - Metal4
     - (-6.0, 506.0), supply spine at the left edge
   * - ``vss``
     - Metal4
     - (-12.0, 69.7), supply spine at the left edge
   * - ``ip``
     - Metal4
     - (316.8, 55.1), over row 1 at the first latch's clock pairs
   * - ``in``
     - Metal4
     - (314.4, 53.8), over row 1 at the first latch's clock pairs
   * - ``ib``
     - Metal4
     - (60.0, 52.5), over row 1 at the bias mirror
   * - ``step``
     - Metal4
     - (329.6, 479.7), over row 4 at the step input
   * - ``pout``
     - Metal4
     - (116.8, 537.6), over row 5 at the output inverter

Results
-------

The figures below are from the clean-clone CI run of commit 956fb22, which draws the layout
described here.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - Size
     - 457.6 x 544.4 um, 0.249 mm2 (``prescaler.area_um2``)
   * - drc
     - clean in the kit's KLayout deck (antenna rules are not run)
   * - lvs
     - matches ``analog/prescaler.sp`` without its estimated wire loads
   * - Wiring capacitance
     - 3133 fF in all (``prescaler.wiring_fF``): 1720 fF from signal nets to the supplies,
       789 fF between signal nets and 624 fF between the supplies
   * - First divider
     - pre 17 to 22 fF, half 18 to 27 fF, tails (``lm_s``, ``ls_s``) 26 and 29 fF, ``ip`` and
       ``in`` 11 and 17 fF
   * - Clock lines
     - ``half_lo`` 44 and 54 fF, ``gate_lo`` 44 and 51 fF, ``mux_lo`` 32 and 31 fF
   * - Step input
     - ``req_p`` 34 fF, ``req_n`` 32 fF, ``req_s`` 26 fF, ``step_buf`` and ``step_inv`` 24
       and 20 fF
   * - CML to CMOS
     - ``cv_gp`` 13 fF, ``cv_gn`` 11 fF, ``cv_out`` 16 fF
   * - Select levels
     - ``pick_*`` 22 to 23 fF, against the 2 fF that the schematic estimated

The extracted prescaler is simulated by bench ``prescaler`` in ``signoff/prescaler.toml``,
driven by the ring and biased from the bandgap as in the product, and loaded by the divider.
The ring, its bias and the divider are their schematics, so signoff does not yet count the
row as judged on a layout there. Every bench of ``signoff/ortus.toml`` that holds the prescaler
simulates the same extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ff
     - schematic, tt / ss / ff
   * - ``prescaler.min_pulse_ratio`` (periods)
     - 1.730
     - 1.778
     - 1.588
     - 1.852 / 1.871 / 1.784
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

The schematic column is from the clean-clone CI run of commit 0fc461e, before the step input
was resized. The locked row ``prescaler_pulse`` holds at every corner, and every count holds.
The first drawn prescaler driven by the ring (commit 4cc2f65) took six steps a cycle late at
ss. On an earlier layout (commit 454e03c), driven by the former 0.3 V source, the wiring of the
step input's nets alone had set such misses, and two re-routes made them worse. The step input
now has x4 buffers and a pair at twice the current into half the load (Design failures,
Prescaler).

The picture below is drawn from the GDS by ``scripts/plot_layout.tcl`` (``make
prescaler-plot``), each shape as its bounding box: active green, poly red, resistors brown,
metal1 blue, metal2 violet, metal3 teal, metal4 orange and the MIM dark grey. Magic's own plot
comes out blank in batch, where it loads no colours.

.. image:: plots/prescaler_layout.png
   :alt: The prescaler's five rows, each below its channel of metal3 tracks
