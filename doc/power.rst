Power of alternating reads and writes
=====================================

``benches/power.sp`` runs the macro at tt, 1.2 V, 25 C with each block group on its own supply:
eight words are written, and then 16 cycles alternate a write of new data to an odd row with a
read of an even row, each access to a new row. The figure is the VDD power of every group plus
the magnitude of the VSSH power, averaged over those 16 cycles. The bench's drivers and output
loads have a supply of their own and are not counted. Every read of the window is checked
(``power.correct_bits``, 128 of 128).

Attempt 1
---------

The first whole-macro run (``signoff sim signoff/pawretain.toml power --corner tt``, schematic)
gave 707.8 uW against the specification's limit of 320 uW.

.. list-table::
   :header-rows: 1

   * - group
     - uW
     - allocation in the plan
   * - ``colpre`` (bitlines, precharge, write drivers)
     - 330.0
     - 50 for the bitlines, 30 for PRE_N, WREN and data
   * - ``sa``
     - 160.3
     - 25
   * - ``seq``
     - 167.8
     - 95
   * - ``slsw`` (VDDS: MK, SEL and WL pull-ups)
     - 31.5
     - 70 for MK and the source line
   * - ``rowdrv``, ``row``, cells, VSSH
     - 18.2
     - 20

After MN1 was widened from 20 to 28 um for the source-line rise at ss, the CI run gave 716.7 uW,
with the select rails at 38.5 uW against 31.5 uW before.

The column is the main miss. Each read keeps its word line on for the whole 5 ns phase, so one
bitline of every column falls by 0.9 V or more, and the recharge costs as much as a write. The
sense amplifier's input pair (16 um each side) adds about 15 fF to each bitline, so every line
carries about 37 fF instead of 22 fF. Each sense amplifier also spends about 110 fC a read in its
pair's drains and the gates on its outputs. The word line falls about 1 ns after the clock edge
through its thick-oxide pull-down, so precharge starts while the last row is still open.

Levers, largest first: a self-timed word-line pulse from a replica bitline, which cuts the read
swing to about 150 mV; a smaller input pair traded against the offset margin (worst sigma 7.75
mV against 12 mV); a faster word-line pull-down; and fewer registers toggling in the sequencer.
The row stays open in ``signoff/pending`` until these are tried.
