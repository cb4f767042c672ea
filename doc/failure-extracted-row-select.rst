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

The row was redrawn compactly (note "Word-line stubs of the compact row"): 132 um long with a
2.9 um cell pitch, and 27.4 fF on WL, 52.8 fF on MK and 48.2 fF on HD. The source-line rise in
``read`` is now taken from VSS over the whole word-line pulse, so a line that has not reached VSS
when the row opens counts in full.

``slctl`` and MN2 are now resized for the extracted loads (note "Select and deselect timing on
the extracted row"), and every bench that holds the row simulates its extraction. The word
driver in ``rowdrv`` is still sized for the schematic's estimate of WL, and the select timing
at ss is still outside its budget.
