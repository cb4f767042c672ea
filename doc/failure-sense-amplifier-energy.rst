Sense-amplifier energy against the input pair
=============================================

The plan was to keep the input pair's area and cut its width with a longer channel, since the
drain, latch and tail capacitances follow the width. A single amplifier resolving a 300 mV split
at tt (schematic) drew this charge from its supply in one evaluation and reset:

.. list-table::
   :header-rows: 1

   * - input pair (W/L)
     - charge a read (fC)
   * - 16/0.26 um
     - 148
   * - 8/0.26 um
     - 105
   * - 4/0.5 um
     - 100
   * - 4/1 um
     - 136
   * - 2/1 um
     - 99
   * - 2/2 um
     - 134

Cause
-----

The charge follows the pair's gate area, not its width. The channel charge of an input device
is returned through XN and XP at every reset, so a long channel at the same area saves nothing.

Fix
---

The pair is 2/1 um, half the former area. ``sa_offset`` gave a sigma of 7.65 (tt), 6.73 (ss),
9.48 (ff), 6.84 (sf) and 7.65 mV (fs) over 40 samples, against the 12 mV limit, and the
amplifiers drew 100.5 uW in the ``power`` bench against 160.3 uW before.
