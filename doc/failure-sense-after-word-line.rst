Sense amplifier too slow once SAE waits for the word line
=========================================================

With SAE formed as RP & CLK & WLOFF, ``read`` at ss (``signoff sim signoff/pawretain.toml read
--corner ss``, extracted row) gave no value. The read after a read found
no split in 8 of the 16 columns, so ``t_split`` failed and signoff voided the run.

Cause
-----

At ss the word line reaches 10 % of VDD 2.3 ns after the CLK rise, WLOFF follows 0.5 ns later
and SAE 0.7 ns after that, through the and gate and its buffer, so SAE is high for about 1.5 ns
before the CLK fall ends it. By then the word line has been open for the whole phase, and the
high bitline of each column has drooped to 0.53 to 0.60 V beside a neighbour that reads the
opposite value. With its inputs at VSS and about 0.55 V, the amplifier took 1.34 ns from SAE to
DONE on its own and longer in the row, so in half of the columns DONE never rose while SAE was
high. Because a read's columns precharge only through their own DONE while SAE is high, those
columns entered the next read with their bitlines still split the old way.

Fix
---

The input pair of ``sa`` moved from 2/1 um to 4/0.5 um, which keeps the gate area and so the Vt
mismatch and the charge taken back each read. A single amplifier at ss then resolves inputs at
VSS and 0.59 V in 0.79 ns instead of 1.34 ns. In the next run of the same bench, 12 of the 16 columns
resolved in time, but every fourth column, whose high bitline drooped to 0.54 V, still did not,
and the run was voided again.

Open
----

The fix is not enough at ss. SAE's window is set by the word line's fall through the word
gate's thick-oxide pull-up and the driver's thick-oxide pull-down (2.3 ns at ss), and by the
droop from the neighbouring bitlines, which the redrawn row is to remove. At tt, with the 2/1 um pair, every read of the sequence was
correct in every column.

On the redrawn row the high bitline droops by 88 mV at ss instead of 0.54 V, every column
resolves while SAE is high, and ``read`` at ss gives a value again (the note "Read data later than
the strobe at ss").
