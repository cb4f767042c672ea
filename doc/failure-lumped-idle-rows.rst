Idle rows lumped on the bitlines
================================

``disturb`` stands for the 14 rows that it leaves out by capacitors on the bitlines and, since
this note, on the select rails. Their bitline load had been estimated for the schematic at
0.55 fF a cell, while the drawn row's extraction gives 1.4 to 2.8 fF of wiring on each BL and
3.1 to 3.2 fF on each BLB, a row. The bench therefore switched its bitlines three to six times
faster than the array does, and the select rails carried none of the 14 other controls.

Cause
-----

The estimate was made before the row was drawn, and no bench compared it with the extraction.

Fix
---

An idle drawn row was stepped line by line at tt in a scratch ngspice deck on the row's
extraction from the clean-clone run of 853c7f8 (extracted row, deck not kept), and the charge it
took was read as a capacitance: 1.76 fF on BL and 3.33 fF on BLB of column 8 (1.2 to 0.9 V), 11.9 fF on VDDS (1.0
to 1.2 V) and 37.7 fF on VSSS (0.2 to 0 V). ``disturb`` now lumps 2.3 fF on each BL (the
columns' mean wiring and the pass gate's drain), 3.3 fF on each BLB, 12.0 fF on VDDS and 37.8 fF
on VSSS for each left-out row.

The same lumped loads were tried in ``read`` in place of its 15 idle rows (``signoff sim
signoff/pawretain.toml read`` at the five corners on a working copy of 6e28638, extracted row),
which would have cut its run from 13 minutes to about 2. The split then came 0.207 ns after the
word line at tt against 0.327 ns with the rows as cells (clean-clone run of 853c7f8), and the
VSSH charge at ss was 123 fC against 169 fC. In two scratch copies of the lumped tt deck, three
more idle rows as cells slowed the split of columns 1, 5, 9 and 13 by 30 ps, while the same load
as capacitors slowed it by 3 ps, so the charge taken at one step does not stand for an
idle row's effect on a read. ``read`` keeps its idle rows as cells. In ``disturb`` the lighter
lumped load switches the bitlines faster than the array, which is the harsher case for the
retained row, and its written row must still take the inverse word through them.
