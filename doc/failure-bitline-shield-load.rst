Bitline shield at the minimum space
===================================

Mirrored cells put the bitlines of neighbouring columns at 0.34 um from each other on the
shared cell edge, with 1.72 fF a row between them. The first fix moved each bitline 0.42 um in
from the edge and placed a grounded Metal2 line of 0.2 um on the edge, 0.22 um from both. Its
extraction (``signoff extract signoff/row.toml row``) gave 0.045 fF a row to the other column,
but each of those bitlines rose from 3.14 to 4.80 fF a row, 4.39 fF of it to VSS.

Cause
-----

The shield ran the cell's whole height at the minimum Metal2 space, so it loaded every bitline
beside it more than the neighbour had. Across 16 rows that adds about 27 fF to a column, which
slows the read and costs energy in every precharge and write.

Fix
---

The bitlines run over the inside of the cell, 0.725 um from the edge, with a Metal1 strap
under the diffusion from the pass-gate contact. The substrate tie and its grounded Metal2 line
are placed on the cell edge, and the word-line contact under the SL contact. The same extraction
then gave 0.115 fF a row to the other column, against 2.51 to 2.63 fF in all. Placing the line
at 1.0 um put it 0.25 um from the SL stub and gave 1.33 fF to SL, so the line was placed midway
between the edge and the stub.
