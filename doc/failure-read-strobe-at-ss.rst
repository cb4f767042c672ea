Read data later than the strobe at ss
=====================================

On the redrawn row, ``read`` at ss (``signoff sim signoff/pawretain.toml read --corner ss``,
extracted row) gives a value again. Every column split, the split at SAE was 996 mV and the high
bitline drooped by 88 mV, against 540 mV on the previous layout. ``read_split`` was 0.41 ns,
``sl_rise`` 26.6 mV and ``read_penalty`` 4.3 %, but ``read_q_correct`` was 8. With each row's
own clamped rails and the decoder on PA, PB, NA and NB, the figures were 0.43 ns, 26.5 mV, 4.7 %
and 8. At tt, ff, sf and fs every read was right (16 bits), with splits of 0.17 to 0.32 ns and
penalties of 2.8 to 5.1 %.

Cause
-----

The bench strobes Q 4.5 ns after the CLK rise that ends a read. At ss the word line reaches 10 %
of VDD 2.48 ns after that edge, through the word gate's thick-oxide pull-up (XGP0) and the word
driver's thick-oxide pull-down (XWN). WLOFF follows 0.66 ns later, SAE 0.67 ns after WLOFF, and Q
crosses half VDD about 0.75 ns after SAE, 4.55 ns after the edge. The bits whose value changed
from the previous read were mid-swing at the strobe, so 8 of 16 were counted wrong. Q was right
in every column before the next CLK rise.

Fix
---

The word line's close is the limit. In a trial copy with rowdrv's XGP0 at 4 um and XWN at 6 um,
and the replica's copies of them alike, the word line reached 10 % 1.71 ns after the edge, SAE
rose at 3.04 ns, and ``read`` at ss gave ``read_q_correct`` 16 with 0.43 ns, 26.6 mV and 4.8 %
for the other rows. The replica changes with rowdrv, so the widths must be taken in both at once.
They are not taken yet, and ``read_q_correct`` at ss is listed as open until they are. The strobe
stays at 4.5 ns.
