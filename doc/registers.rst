Registers
=========

The register block of ``ortus_logic`` runs on ``reg_clk``, the SoC's peripheral bus clock. It is
specified up to 100 MHz, and power is estimated at 50 MHz. The clock has no relation to the
reference, so status can still be read while the reference is lost. A write takes place on the
rising edge of ``reg_clk`` while ``reg_we`` is high. ``reg_rdata`` follows ``reg_addr`` in the
same cycle. The block leaves reset two ``reg_clk`` cycles after ``rst_n`` rises, and writes
before that are lost.

Settings reach the reference and divider domains as held buses with a toggle handshake, within
about three cycles of each clock. Single status bits enter ``reg_clk`` through two-flop
synchronisers. State, band and count cross together on a handshake from the reference domain, so
they are never read torn, and they keep their last value while the reference is stopped.

Port
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Signal
     - Direction
     - Meaning
   * - ``reg_clk``
     - in
     - bus clock, at most 100 MHz
   * - ``reg_we``
     - in
     - write strobe, sampled on the rising edge
   * - ``reg_addr[2:0]``
     - in
     - register address
   * - ``reg_wdata[15:0]``
     - in
     - write data
   * - ``reg_rdata[15:0]``
     - out
     - read data of ``reg_addr``, combinational from registers of the ``reg_clk`` domain

Register table
--------------

Access is RW (read and write), RO (read only, writes ignored) or W1C (read, and each bit written
as 1 is cleared). Bits not listed read as 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 22 8 10 8 30

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - ``WORD_LO``
     - fraction bits 15 to 0
     - 15:0
     - 0x0000
     - RW
     - Low half of the frequency word. Reads return the word in use.
   * - 1
     - ``WORD_HI``
     - integer part
     - 15:4
     - 24
     - RW
     - Integer part of the word. Reads return the integer in use (bits 8:4).
   * - 1
     - ``WORD_HI``
     - fraction bits 19 to 16
     - 3:0
     - 0
     - RW
     - Top of the fraction.
   * - 2
     - ``CONTROL``
     - ``icp``
     - 1:0
     - 1
     - RW
     - Pump code: 75, 100, 112 or 125 uA.
   * - 2
     - ``CONTROL``
     - ``override``
     - 4
     - 0
     - RW
     - Skips the band search and uses ``override_band``.
   * - 2
     - ``CONTROL``
     - ``override_band``
     - 11:8
     - 0
     - RW
     - Band used while ``override`` is set.
   * - 3
     - ``PARK``
     - ``park_band``
     - 3:0
     - 4
     - RW
     - Band the oscillator is parked on while ``lor`` is set. Clamped to 0 to 6.
   * - 4
     - ``STATUS``
     - ``state``
     - 3:0
     - 0
     - RO
     - Sequencer state (table below).
   * - 4
     - ``STATUS``
     - ``band``
     - 7:4
     - 0
     - RO
     - Band at the oscillator.
   * - 4
     - ``STATUS``
     - ``locked``
     - 8
     - 0
     - RO
     - Lock, as on the ``locked`` output.
   * - 4
     - ``STATUS``
     - ``lor``
     - 9
     - 1
     - RO
     - Loss of reference, live.
   * - 4
     - ``STATUS``
     - ``cal_fail``
     - 10
     - 0
     - RO
     - Calibration failure, live.
   * - 4
     - ``STATUS``
     - ``pg``
     - 11
     - 0
     - RO
     - Regulator output good.
   * - 5
     - ``FLAGS``
     - ``lor``
     - 0
     - 0
     - W1C
     - Set when ``lor`` rises after the reference had been seen.
   * - 5
     - ``FLAGS``
     - ``cal_fail``
     - 1
     - 0
     - W1C
     - Set while ``cal_fail`` is high.
   * - 5
     - ``FLAGS``
     - ``cfg_err``
     - 2
     - 0
     - W1C
     - Set when a written word or park band was clamped.
   * - 6
     - ``COUNT``
     - ``count``
     - 9:0
     - 0
     - RO
     - fdiv edges counted in the last search window of 8 N_s reference periods.
   * - 7
     - none
     -
     -
     - 0x0000
     - RO
     - Reads 0.

Sequencer states
----------------

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Code
     - State
     - Meaning
   * - 0
     - wait_pg
     - The regulator is starting. The pump holds vc at the middle of its range.
   * - 1
     - bias
     - Waits 100 reference periods after pg while the regulator's output ends its start. The
       band DAC's and the V-to-I's filtered bias is not waited for. It settles from vdd33,
       which must be up for the time that the datasheet gives at ``rst_n`` (Pins) before reset
       is released. The regulator's start still moves the band DAC's current by up to 2.2 %
       and the V-to-I's by up to 1.1 % at the first search window (README, Bias start-up).
   * - 2
     - wait_clock
     - Waits until ``lor`` clears, that is until ``wclk`` runs and the reference has shown 4 edges.
   * - 3
     - search
     - Band search at N_s = 16 + 4 floor((W - 16) / 4) with no phase step, vc held, detector off.
   * - 4
     - close
     - Loop closed, waiting for lock.
   * - 5
     - locked
     - Loop closed and locked. A drop of lock returns to close.
   * - 6
     - park
     - The reference was lost. The search runs again once it has returned.
   * - 7
     - fail
     - Calibration failed. The loop stays closed at the band found, and lock is no longer judged.

Writing a word
--------------

A word is written as two halves, ``WORD_LO`` and ``WORD_HI``, in either order. Each half waits
in its own shadow register, and the second write of the pair checks the whole word, clamps it
and moves all 25 bits at once, so the loop never runs on half of an old word and half of a new
one. A single write of one half changes nothing until the other half is written. A new word, or
a change of ``override`` or ``override_band``, starts a new band search. A change of ``icp`` or
``park_band`` takes effect at once.

Bad input
---------

A word below 20.0 or above 28.0 is replaced by the nearer limit. A park band above its clamp is
replaced by the clamp. Either case sets ``cfg_err`` in ``FLAGS``, which stays set until 1 is
written to its bit. Writes to ``STATUS``, ``COUNT`` and address 7 are ignored.

While ``lor`` is set the oscillator takes its band straight from ``PARK``, so a park band written
while the reference is missing reaches it at once.

The park band's default (4) and clamp (0 to 6) are constants of the package ``ortus_pkg``, taken
from the ff band table that the ``bands`` bench measured at -40 C with the pump's middle hold
level (0.63 V). There band 4 runs at 2.42 GHz and band 6 at 2.74 GHz, whose shorter output half
period after ``vco_buf`` is 199 ps and 176 ps, against at least 150 ps. Bands above 8 give
less than 150 ps at ff.

Calibration failure
-------------------

``cal_fail`` is raised in two cases. In the first, the search ends on band 0 with the output too
fast, or on band 15 with the output too slow, with vc held at the middle. That band is counted
again with vc held at its end of the range, and ``cal_fail`` is raised if the count still misses
8 W by more than one count (the window's edge quantisation). In the second, vc sits at a rail
after the loop has closed. vc is not measured. A loop held at a rail keeps slipping cycles, so
lock comes and goes. The logic counts windows of 64 reference periods and raises ``cal_fail``
after 16 windows without lock, unless the loop had stayed locked for 64 windows in a row in
between. A word that needs vc a little beyond a rail, so that the output misses it by only a few
hundred ppm, can hold lock for more than 64 windows at a time and is then not flagged.
