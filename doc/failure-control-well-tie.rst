Well ties of the control's pMOS tier
====================================

After the pMOS of ``slctl`` were widened for the extracted loads, ``signoff run signoff/row.toml``
failed DRC with four LU.a errors (the largest distance from P+ diffusion in an n-well to a well
tie, 20 um) in the middle of the control's upper tier.

Cause
-----

The upper tier is drawn in one well with a tie at each end. The thin-oxide and thick-oxide groups
together grew to more than 40 um, so the devices in the middle were more than 20 um from either
tie.

Fix
---

``layout/row.py`` places a third well tie between the thin-oxide and the thick-oxide groups of the
upper tier. The row then passed DRC and LVS, and ``signoff run signoff/row.toml`` signed off.
