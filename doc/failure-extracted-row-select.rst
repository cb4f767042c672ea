Select and deselect with the extracted row
==========================================

``read`` at tt with the extracted row in place of the schematic row gave a word line 0.65 ns later
(10.96 against 10.31 ns), a split time of 0.345 ns against 0.073 ns, source lines still at 30.6 mV
from 9 to 10 ns, just before the word line opened (schematic: 0 mV), an MN1 and MN2 overlap of
1.67 ns against 0.86 ns, 293 fC from VSSH against 100 fC, and HD back high 14.5 ns after the
deselecting clock edge against 5.8 ns, which is longer than the 10 ns cycle. All 16 outputs were
still correct. Both runs used the same netlists with the estimated wire loads removed from the
row's blocks, so the difference is the drawn wiring alone.

Cause
-----

The extracted row carries 138.2 fF on WL, 99.6 fF on MK and 87.6 fF on HD (``signoff extract
signoff/row.toml row``), where the schematic estimated 7.2, 20 and 8 fF. The word driver, the MK
drivers and HD's pull-up were sized for the estimates, so every select edge is slower. Because
``read`` takes the source-line rise as the peak over the level from 9 to 10 ns, a line that is
still falling when the word line opens reads as 0 mV, and ``read.sl_rise_mv`` then passes without
measuring anything.

Fix
---

Not made yet. The track slots of "Coupling between the row's select tracks" halved MK and HD. The
drivers in ``slctl`` and ``rowdrv`` must be sized for the extracted loads, and HD must return
within one cycle at every corner. The source-line rise must be taken from VSS, or the read must
fail when the line has not reached VSS before the word line opens.
