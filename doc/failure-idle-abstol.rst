Idle bench stalled by its current tolerance
===========================================

With the cell pull-down sources on VSS, ``idle`` at tt had not finished after 10 minutes, where
the clean row takes under a minute. A 20 ns cut of the faulty deck took 4,786 Newton iterations
for 134 time points. The deck set abstol to 1e-16 A so that its pA currents would be exact. On a
row whose cells draw nA, that tolerance lies at the rounding level of the node equations, so
Newton could not meet it.

The deck now sets abstol to 1e-15 A. The same cut then takes 159 iterations for 59 points, the
whole faulty run takes 46 s and gives a leakage ratio of 0.98, and the clean run gives 8.77223
with either tolerance (extracted row, schematic periphery, ``signoff sim`` at tt and the same deck
rerun by hand). ``row_idle`` keeps its own 1e-16 with a larger gmin, because its bench is met
and judges no fault.
