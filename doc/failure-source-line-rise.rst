Source-line rise at slow corner
===============================

With MN1 at 20 um, ``read`` at ss, 1.08 V, 0 C (schematic) gave ``read.sl_rise_mv`` = 36.4 mV
against the specification's limit of 30 mV, although a select test that read a single cell had
shown 10 mV.

Cause
-----

MN1 had been narrowed from 40 to 20 um to speed up MK and to lower the row's idle current. In
``read`` every cell of the row is read at once, so each MN1 carries the read current of four
cells, and a single-cell test underestimates its drop by about four times.

Fix
---

MN1 is 28 um. ``read`` at ss then gave 26.4 mV, with MKOK 2.4 ns after the clock edge in the
select test at ss. MN1's leakage flows from VSSH, so the idle figures from VDD did not move.
