Decoder stack nodes after deselection
=====================================

In ``idle`` at tt, 9 to 10 us after the row's access, ``rowdrv`` drew 108 pA from VDD, while
the same row with no access since the operating point drew 2.3 pA. The ratio fell to 6.98.

Cause
-----

PA and PB fall together at the CLK edge that deselects the row, and their gates couple the
node between the two devices of the NAND2 pull-down to -0.41 V. Nothing drives that node while
both devices are off, so it recovers through their leakage alone and was still at -0.18 V 1 us
later. The top device then has 0.18 V of gate drive and carries current from SELB. The word
gate's stack node below the SEL device was kicked the same way, to -0.16 V, by WLEN's fall.

Fix
---

Each stack node is tied to VSSS while the row is idle, through 0.3 um thick-oxide nMOS devices.
VSSS sits at VSSH in idle, so the top device of each stack then has -0.5 V of gate drive.

A tie to VSS instead removed the kick but also the stack's own back bias, and raised ``rowdrv``
to 183 pA at ff (11.5 pA/um for each top device at VDS 1.32 V, off_hv_nmos_ff.csv). A single tie
gated by SELB shorted VSSS to VSS through the NAND's lower device whenever a row on the same PA
line was accessed, so VSSS of the idle row fell to 0.23 V. The NAND ties are therefore two
devices in series, gated by NA and NB, which conduct only while both PA and PB are low. The word
gate's tie is gated by SELB, because the SEL device above its node is off whenever SELB is high.
