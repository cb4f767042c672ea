Leakage through gmin in the row bench
=====================================

The first ``row_idle`` run at tt (schematic, ``signoff sim --schematic``) gave
``row_idle.ratio`` = 2.82 against the specification's limit of 8, while ``idle`` gave 8.43 on the
same circuits. The retention row drew 104 pA from VDDA and 60 pA from the control's VDD, against
46.5 and 6.9 pA in ``idle``, with every node voltage equal to within 0.1 mV. The excess did not
settle away: the same figures came out of a 50 us transient.

Cause
-----

The reference copy of the bench is selected (SWON, SEL and MK high), so its operating point is
far from the retention copy's. Gmin stepping failed at the operating point in this deck, and
ngspice reached it by source stepping instead. The deck with the reference copy removed, or with
a second retention copy in its place, gave the ``idle`` figures, and so did the full deck with
gmin lowered from the default 1e-12 S to 1e-15 S. The excess is therefore current through gmin
conductances, which at 1e-12 S carry about 1 pA a junction at 1 V, the size of the leakage being
measured.

Fix
---

The bench sets ``gmin=1e-15``. The schematic then gave 8.69 at tt, and the retention currents
equal those of the retention copy alone. Any bench that measures leakage on two copies in very
different states needs the same setting.
