Pull-up length and the fast, hot leakage limit
==============================================

With the cell pull-up at L = 0.8 um, ``idle`` at ff, 1.32 V, 85 C (schematic) gave 210 pA a bit
against the limit of 200 pA. With L = 0.13 um, a cell alone leaked 570 pA at ff 85 C.

Cause
-----

The pull-up's channel current sets the idle cell current when the source line is raised, and the
kit's halo implant makes the sg13_lv_pmos off current fall steadily with length at ff 85 C
(452 pA at 0.13 um, 27 pA at 2 um for W = 0.15 um and VDS = 0.7 V, ``tables/off_lv_pmos_ff.csv``).
The pull-down behaves the other way: its off current is least at the minimum length
(``tables/off_summary.csv``).

Fix
---

The pull-up is 0.15/2 um, the longest length in the tables, and the pull-down stays at
0.13 um. ``idle`` at ff then gave 175.6 pA a bit. A longer pull-up adds channel tunnelling of
the pull-up that is on (gate at VSSH), which raises the typical idle current a little, and it
weakens the pull-up, which helps writes and lowers the hold margin; ``hold_snm`` covers the
latter.
