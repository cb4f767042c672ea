Idle current of the row periphery
=================================

The first ``idle`` run at tt (schematic, 1.2 V, 25 C) drew 209 pA into ``slctl`` and 75 pA
into ``rowdrv`` for one idle row, against 36 pA for its 16 cells, and the ratio was 0.9.

Cause
-----

Every device that holds the idle state (the MK pull-down, the SEL and WL pull-downs, the pull-ups
of the MKSETB, MKRST, HD and decode gates) was a thin-oxide sg13_lv device with 1.2 V across its
gate. Channel tunnelling in SG13G2's thin oxide is about 30 pA for each um of width at
L = 0.13 um for the nMOS and about 16 pA for the pMOS (``tables/gate_on_lv_nmos.csv``,
``tables/gate_on_lv_pmos.csv``), so the 3 um MK pull-down alone drew about 90 pA. Moving the
off devices onto VDDS and VSSS does nothing for this current, because it flows through devices
that are on.

Fix
---

Every periphery device that is on in idle is now an sg13_hv device (thick oxide, no tunnelling
in the kit's model), and only the devices that switch on at selection stay thin-oxide, on the
switched rails. The same run gave 16.7 pA for ``slctl`` and 6.3 pA for ``rowdrv``, and the ratio
was 6.9.

What remained was overlap tunnelling at the drain edge of the thin-oxide devices that face 1.2 V
in idle (about 1 pA a um, ``tables/off_lv_*_tt.csv``) and MN2's gate at 0.7 V. The MK pull-up
was cut from 8 to 3 um, MN2 from 1 to 0.5 um, and the device at the top of each stack that faces
a high node in idle became an hv device, with the stacks reordered so that the thin-oxide
devices sit below it where their drains stay low. ``idle`` at tt then gave 6.9 pA for
``slctl``, 2.1 pA for ``rowdrv`` and a ratio of 8.4, and at ff 166 pA a bit. The select chain at
ss still raises MKOK 2.2 ns after the clock edge.
