Select and deselect timing on the extracted row
===============================================

``disturb`` at ss with the drawn row's extraction in place of the schematic row (``signoff sim
signoff/pawretain.toml disturb --corner ss``, extracted row, nominal run) gave SEL to MKOK in
5.63 ns, MKOK 1.72 ns after the CLK fall, HD back high 16.0 ns after SEL fell, and source lines
still 14 mV under VSSH when the run ended 23 ns after deselection, so ``disturb.sl_return_ns``
read 1023 ns. The schematic had given 2.67 ns, 1.36 ns before the CLK fall, 8.8 ns and 15.9 ns.
The stored nodes and the source-line peaks were unchanged.

Cause
-----

``slctl`` was sized for wire loads of 20 fF on MK and 8 fF on HD, while the extraction carries
52.8 and 48.2 fF. Every stage of the interlock was slower, the worst being the ones at ss:

.. list-table::
   :header-rows: 1

   * - step at ss
     - schematic sizes
     - after the fix
   * - SEL to HD at half VDD
     - 1.10 ns
     - 1.10 ns
   * - HD to HDB
     - 0.80 ns
     - 0.40 ns
   * - HDB to MKSETB
     - 0.70 ns
     - 0.40 ns
   * - MKSETB to MK at half VDD
     - 0.80 ns
     - 0.60 ns
   * - MK to MKB
     - 1.17 ns
     - 1.10 ns
   * - MKB to MKOK
     - 1.05 ns
     - 0.55 ns
   * - SEL fall to MKRST
     - 3.7 ns
     - 2.3 ns
   * - MKRST to MKB, while MK falls to MN1's threshold
     - 6.0 ns
     - 4.1 ns
   * - MKB to HD at half VDD
     - 5.4 ns
     - 3.0 ns

The step times come from the same runs with the internal nodes saved. The right-hand column was
taken one step before the final sizes, with XRP1 at 6 um and XUNR at 3 um. HD falls slowly because
XHP fights the pull-downs until MKRST has raised HDUP, and MK rises and falls slowly because it
carries 0.3 pF of MN1 gate besides its wiring. The source lines then return late, because
MN1 still conducts while MK lingers near its threshold, so HD's edge through the coupling
capacitors lifts SL only to about 0.35 V and MN2 restores the rest.

Fix
---

Every device that is on in idle or acts only while selected was widened where it is thick
oxide, because that costs no idle current. The thin-oxide devices that face VDD in idle (XHSP,
XRN1, XMKP, XKOP and MN2) were widened until the leakage ratio reached its limit. An hv nMOS
(XHNS) helps XHN at select. HD runs on Metal5, and the MIM bottom plates reach it on Metal5
without stubs, which took HD from 48.2 to 39.6 fF before the control grew. The device comments
in ``slctl`` and ``sldrv`` give each size.

The same bench then gave these figures, nominal runs on the extracted row:

.. list-table::
   :header-rows: 1

   * - corner
     - ``select_ns``
     - ``select_slack_ns``
     - ``hd_return_ns``
     - ``sl_return_ns``
     - ``sl_peak_mv``
     - ``sl_under_mv``
   * - tt
     - 2.42
     - 1.79
     - 5.10
     - 9.35
     - 10.3
     - 5.7
   * - ss
     - 4.20
     - -0.42
     - 10.05
     - 15.32
     - 3.1
     - 3.8

``idle.ratio`` at tt fell from 8.77 to 8.08 (``signoff sim signoff/pawretain.toml idle --corner
tt``, extracted row), and ``slctl`` now draws 12.2 pA in idle against 7.2 pA.

Open
----

The fix is not enough at ss. SEL to MKOK is 4.20 ns against the budget of 1.5 ns, and MKOK
rises after the CLK fall, so the word line waits for it. HD returns in 10.05 ns against 10 ns,
and the source lines in 15.3 ns. The leakage ratio leaves no room for wider thin-oxide devices,
and wider thick-oxide devices on SEL would slow its fall, which ``decode_sel_fall`` bounds. The
extracted row also grew to 145.7 um, and HD carries 43.1 fF against its target of 30 fF, because
the wider control lengthens HD's track and stubs. Meeting the budgets needs a faster interlock
rather than wider devices, for example MKOK sensed before MK reaches full swing and an HD
pull-up that does not wait for MK's slow tail.
