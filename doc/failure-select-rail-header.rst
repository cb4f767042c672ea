Select-rail header and select speed
===================================

A select test of one row at ss, 1.08 V, 0 C (schematic, ngspice) raised MKOK 3.5 ns after the
clock edge against the 2.3 ns budget, and VDDS dipped to 0.68 V while MK charged.

Cause
-----

Widening the thick-oxide header of ``slsw`` from 60 to 120 um made selection later, not earlier.
The header's gate load grew with it, and the thick-oxide inverter driving that gate turned the
header on only after the row's MK driver had started to draw charge from VDDS. The wider header
also doubled ``slsw``'s idle current at ff. Later, making the top device of each select stack
thick-oxide, to cut idle tunnelling, added 0.3 ns to MKOK, since a thick-oxide nMOS gives about
23 uA/um at ss against 202 uA/um for a thin-oxide one.

Fix
---

The header's gate inverter was widened (12 um nMOS) and the header itself cut to 48 um, which
also lowers its off current at ff. The select loads were trimmed and the word-line stack
reordered so that the thick-oxide device gated by SEL sits on top. The same test then gave MKOK
2.2 ns after the edge (2.4 ns with MN1 at 28 um) and VDDS no lower than 0.87 V.
