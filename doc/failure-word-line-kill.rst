Word-line kill device
=====================

The first self-timed word line ended each pulse with an lv nMOS on every word line, gated by the
replica's KILL, while the replica also ended WLEN's copy (WLP) for the word drivers. In the
whole-macro ``power`` run at tt (schematic) the select rails rose from 38.5 to 96.0 uW and the
total did not move (720.5 against 716.7 uW).

Cause
-----

The kill nMOS pulled the word line down against the driver's lv pMOS, and that pMOS stayed on
until WLB rose through the thick-oxide pull-up of the word gate, about 0.5 ns at tt and 1.6 ns at
ss. The two fought for that time on every access, about 290 fC from VDDS. In the same run the
gate that forms WLP rose through a thick-oxide pMOS and took 1 ns to end the pulse.

Fix
---

The kill device now raises WLB through an lv pMOS on VDDS, gated by the active-low KILL_N, so the
driver's own pull-up turns off at once and the thick-oxide pull-down ends the word line. It
contends only with the word gate's stack until WLP falls, about 0.2 ns. The kill edge of the WLP
gate is an lv pMOS on VDDS as well. The next ``power`` run gave 47.2 uW on the select rails.
