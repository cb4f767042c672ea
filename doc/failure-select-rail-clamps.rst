Select-rail clamps at ss
========================

A turn-on test of one extracted row with its own ``rowdrv`` and ``slsw`` at ss, 1.08 V, 0 C
left VDDS at 0.94 V and VSSS at 0.38 V 48 ns after the row's deselection, both still moving.
Both clamps were 2 um thick-oxide nMOS devices from the rails to VSSH with SELB on their gates.

Cause
-----

The VDDS clamp has its source on VSSH, so its gate drive never exceeds VDD less 0.5 V, which is
0.58 V at ss with 0.5 V of source-to-body bias. A thick-oxide nMOS passes about 9 nA/um there
(gmid_hv_nmos.csv, ss, VGS 0.575 V, before body bias), far too little to remove the charge that
slctl's gates push into the floating rail as they rise after deselection. That kick took VDDS to
1.18 V.

Fix
---

VDDS is now pulled down by a 2 um thick-oxide pMOS to VSSH with SEL on its gate, which has the
whole of VDDS as gate drive while the rail is high, and a 0.15 um thin-oxide nMOS with SELB on
its gate takes the rail the last few hundred millivolts to VSSH. VSSS keeps its thick-oxide
clamp, whose gate drive is large while VSSS is low. The same test then gave VDDS at 0.50 V and
VSSS at 0.50 V within 130 ns, with VDDS no higher than 1.11 V and VSSS no lower than -0.14 V
for about 2 ns after the edge.
