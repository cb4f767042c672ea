Deselection with the drawn row's select wiring
==============================================

``decode`` loaded each row with its schematic control and 7.2 fF of estimated word-line wire, and
nothing on SEL, MKOK, MK or HD. With the wiring that the drawn row's extraction gives each of
these nets lumped into the bench's row load (WL 28.9 fF, SEL 35.7 fF, MKOK 20.4 fF, MK 55.0 fF,
HD 43.1 fF), the old row's SEL fell to half VDD 2.15 ns after the CLK rise at ss, against the
2 ns that ``decode_sel_fall`` allows (``signoff sim signoff/pawretain.toml decode --corner ss``
on a working copy of 6e28638, schematic decoders with the drawn wiring).
No word line opened wrongly and none overlapped another.

Cause
-----

When one address bit changes, a single complement-line pull-down (XSA0 to XSA3 in ``rowdrv``)
takes SEL down against XSP until the NAND4's thick-oxide pull-ups raise SELB. At 2 um it had
been sized for SEL's gate loads alone, and the extracted 35.7 fF of SEL wiring doubles what it
must discharge.

Fix
---

XSA0 to XSA3 are 3 um wide. Each address line drives eight of them, one in each decoder for
which it is the complement line. The same bench then gave 1.84 ns at ss with no wrong or
overlapping word line. The pull-downs see no bias in idle, because SEL and every complement
line are low then, so they add no idle current.

The wider pull-downs also hold SEL low in a decoder whose NAND4 conducts for a neighbouring
address, because that address raises one of its complement lines. The planted decoder fault,
which had moved one stack input to another true line, was therefore no longer caught in the
clean-clone run of e8ed968. The fault now moves the input to the complement line of its own bit,
so the row never opens in its own cycles, and ``decode`` at tt counted 54 wrong word lines with
it (``signoff sim signoff/pawretain.toml decode --corner tt`` on a patched copy).
