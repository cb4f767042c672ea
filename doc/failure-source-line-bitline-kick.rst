Source line kicked out of its band by the next precharge
========================================================

On the redrawn row, ``disturb`` (nominal, extracted row) gave ``sl_return_ns`` of 9.45 ns at ss
but 10.83 ns at sf, 9.91 ns at tt, 9.84 ns at ff and 9.90 ns at fs, although HD was back high
2.3 to 4.9 ns after deselection at those corners. ``sl_peak_mv`` rose from about 3 mV at ss to
15 to 27 mV at the other corners. The previous interlock, with the previous select rails, gave
10.72 ns and 27.1 mV at sf, so ``slctl`` is not the cause.

Cause
-----

Each source line had settled at VSSH by 24 ns, but at 25 ns, one cycle after the read row's
deselection, the written row closes and precharge returns. The low bitline of each column then
rises by the full supply, and every bitline couples to the source line of its group through
0.6 fF of wiring (extracted row), so SL is pushed 27 mV above VSSH at sf. MN2 brings it back with
only 0.58 V of gate drive (HD at VDD, SL at VSSH), which is close to its threshold with 0.5 V of
source bias at 1.08 V, so the last 17 mV take 1.2 ns. At ss the line has not yet settled when the
kick arrives, and the kick only shortens its approach.

Open
----

A wider MN2 costs 0.96 pA/um of gate current in each of the four drivers in idle
(gate_on_lv_nmos.csv, tt, VGS=0.7, VSB=0.5), which ``idle.ratio`` at tt cannot take, and a
capacitor from SL to VSS slows the return at ss, which is the slowest corner of the row's own
deselection. The coupling itself belongs to the row's drawing.
