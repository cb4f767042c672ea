Slow deselection and double selection
=====================================

``decode`` at ss, 1.08 V, 0 C (schematic) gave ``decode.wrong_wl`` = 16,
``decode.overlap_ns`` = 4.30 ns and ``decode.sel_fall_ns`` = 6.66 ns on the first decoder. For
example, when row 10 was written and then row 2 (A3 alone changes), row 10's SEL fell 6.5 ns after
the CLK rise. Both word lines opened at the CLK fall, so row 10 would take row 2's data.
``rw_checker`` cannot show this, because rows that differ in A3 alone hold the same checkerboard
data, and at tt SEL falls before the CLK fall.

Cause
-----

A row is deselected when one of its NAND4 inputs falls. Only the one thick-oxide pMOS on that input
(0.3 um) then pulls SELB up, at 5.6 uA/um at ss (``tables/gmid_hv_pmos.csv``). SELB crossed half
the supply 4.1 ns after the address line, and SEL followed 2 ns later, because its thick-oxide
pull-down conducts little until SELB is well above half the supply. MKOK stays high until MK has
fallen, which needs SEL low, so the word-line gate of the old row stayed open for the next cycle.

Wider pull-ups alone were not enough. In a test of one decoder at ss with the address lines
loaded by all 16 decoders, SEL fell 2.8 ns after the address line with 1 um pMOS, and 1.7 ns with
2 um pMOS and a 2 um SEL pull-down, while the new row's SEL rose later because of the larger SELB
and address-line loads.

Fix
---

Each decoder has four thick-oxide nMOS (2 um) from SEL to VSS, gated by its complement address
lines. The complement line of the bit that changed rises with the address and pulls SEL down
at once, against SEL's pull-up until SELB has risen. The NAND4 pMOS are 1 um, which shortens that
fight. In idle every address line and SEL are low, so the new devices have no bias, and ``idle``
gave the same rowdrv current as before (2.14 pA at tt, 39.0 pA at ff, 85 C).

The fight and the wider gates cost supply charge. In the one-decoder test at tt, VDD delivered
459 fC in the 4 ns after a one-bit address change against 403 fC with the first decoder, and
each address line carries eight more 2 um gates. ``power`` has not been rerun with this decoder.

``decode`` then gave no wrong word lines and no overlap at any corner, with the old row's SEL
low within the times below. ``rw_cases`` at tt also writes and reads rows one address bit apart
with opposite words.

.. list-table::
   :header-rows: 1

   * - corner
     - ``sel_fall_ns``
   * - tt
     - 0.97
   * - ss
     - 1.73
   * - ff
     - 0.75
   * - sf
     - 1.34
   * - fs
     - 1.29
