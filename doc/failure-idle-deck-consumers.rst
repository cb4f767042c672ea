Benches that read another deck's netlist
========================================

The clean-clone CI run of ab42907 would have failed on two checks that the new ``idle`` deck and
the redrawn cell broke, although neither deck nor cell was wrong: the model bench stopped with
"benches/idle.sp has no idle_copy subcircuit", and the pull-down fault's patch no longer applied
to ``layout/row.py``.

Cause
-----

The model bench takes its transistor row from the ``idle`` deck's subcircuit by name, and the
new deck names it ``idle_row`` with its columns in a subcircuit of their own. The fault patch
carries a hunk of the cell drawing, whose lines moved when the bitlines were moved into the
cells. Neither consumer was run after the change that it depends on.

Fix
---

The model bench reads the ``column`` and ``idle_row`` subcircuits and holds the row settled (PA,
PB and WLEN low). Run alone it gave ``model_leak`` 1.40 % at tt, as before. The patch's hunk was
made again against the redrawn cell, and the patched copy gave ``leak_ratio`` 0.98 at tt, so the
fault is still caught. Both were run in 80924d8.
