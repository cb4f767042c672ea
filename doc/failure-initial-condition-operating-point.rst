Operating points held by initial conditions
===========================================

CI on cd77671 overran its 120-minute stop on an 8-core 2.0 GHz machine (note "Time-outs and run
order in CI on a slower machine").

Cause
-----

Every bench that stores cells gives their states as ``.ic``. In the operating point before a
transient, ngspice holds each such node by clearing its matrix row against every node at every
Newton load, so a load costs the number of initial conditions times the number of nodes. In a
40 ns cut of ``macro_sl`` at tt, run alone on the deck of 7d6ec5c's predecessor, the operating
point took 203 s of 282 s (0.65 s a load against 0.05 s in the transient); ``read``, with two
copies of the array, had not finished its operating point after 12 minutes. Without the
``.ic``, or with ``.nodeset``, gmin stepping left every cell balanced at 0.85 V.

Fix
---

The whole-macro benches but ``power``, and ``read``, start from the stored states with ``uic``,
with every row's VDDS and VSSS also at VSSH (7d6ec5c). ``power`` started so stopped at 176.6 ns
with 'timestep too small' (note "Timestep too small after a failed Newton attempt"), so it keeps
the operating point. The figures of the runs before and after are in the note "Run time of the
whole-macro benches", attempt 4; the clean-clone run of 00980cd took 107.7 minutes.
