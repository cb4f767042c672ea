Cell state at the start of the read bench
=========================================

The first ``read`` run at tt (schematic, ``signoff sim``) gave a 4 ns bitline split on the RRDSV row against 53 ps on the
reference row, and 6 of 16 correct outputs.

Cause
-----

The bench set the stored data with ``.nodeset``. A nodeset only guides the operating point, and
ngspice converged to the metastable point of every cell (both nodes at 0.85 V), which is a valid
solution of the bistable cell. The accessed cells then resolved only slowly during the read.

Fix
---

The bench forces the stored data with ``.ic``, which holds each cell's nodes during the operating
point and releases them at the start of the transient. The same run then gave a 54 ps split and
16 correct outputs. KLU keeps that operating point to seconds. The macro benches need no forced
state, because they write every word before reading it.
