Source-line rise under precharge
================================

Once ``read`` took the source-line peak until the word line is low, instead of until WLEN fell,
it gave ``read.sl_rise_mv`` = 33.6 mV on the first source-line drivers and 32.8 mV after the
select and deselect edges were mended, at ss, 1.08 V, 0 C (schematic), against the
specification's limit of 30 mV. The earlier 26.4 mV had stopped 1.9 ns before WL fell.

Cause
-----

SAE fires at the clock edge that drops WLEN, and each sense amplifier's DONE turns its column's
precharge on about 1 ns later. At ss the word line is still high then, because it falls 1.6 ns
after WLEN. The discharged bitline is pulled back to VDD through the open pass gates, which
couples the word line up to 1.24 V and raises the read current of every cell, so SL peaks at
16.3 ns, during the recharge.

Fix
---

MN1 is 32 um (eight 4 um fingers), which gives 28.6 mV at ss. The lasting fix is precharge that
waits for the word line to fall, as the cycle requires, and the self-timed word line, which ends
well before SAE. Once either is in, MN1 can return to 28 um, which saves about 12 % of MK's charge and
0.1 ns of selection at ss.
