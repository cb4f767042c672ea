Precharge against the write drivers after a read
================================================

A whole-macro ``power`` run at tt (schematic) with waveforms of the column supply showed 1.7 pC
drawn in the first nanosecond of every write that follows a read, about 100 uW of the 331 uW
that the columns drew.

Cause
-----

Precharge is on while PRE_N is low or the column's DONE is high. SAE ends at the CLK fall, and
DONE falls about 1 ns later, after the amplifier has reset. The same CLK fall raises WREN for the
next access, so for that nanosecond the write drivers of all 16 columns pulled their bitlines
against the precharge devices.

Fix
---

``colpre`` forms WREN's inverse and holds precharge off while WREN is high, whatever DONE does.
The columns then drew 116.7 uW in the same bench, together with the self-timed word line.
