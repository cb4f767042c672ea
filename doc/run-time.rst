Run time of the whole-macro benches
===================================

A whole-macro transient holds about 4,800 PSP devices (1,536 in the cells, about 1,300 in the
sequencer's standard cells) and runs for 300 to 900 ns. Its run time decides how long CI takes,
so the typical ``rw_unique`` run (875 ns) was timed with each setting below, one ngspice thread
a run, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - setting
     - result
   * - sparse solver, reltol 1e-4, maximum step 50 ps
     - the operating point did not converge (gmin and source stepping) within 2 minutes; stopped
   * - KLU, reltol 1e-4, maximum step 50 ps
     - about 13 ns of simulated time a minute, so about 65 minutes in all; stopped
   * - KLU, reltol 1e-4, maximum step 2 ns
     - about 14 ns a minute: the step is set by the edges, not by the maximum
   * - KLU, reltol 1e-3, maximum step 2 ns
     - 29 min 51 s, 512 of 512 bits and 176 of 176 case bits
   * - KLU, reltol 1e-3, trtol 20
     - stopped at 267 ns with 'timestep too small' in the sequencer
   * - KLU, reltol 1e-3, abstol 1e-9, vntol 1e-4
     - about 32 ns a minute against 28; not kept

Every macro bench saves only the outputs that it strobes. The sequencer alone, 100 ns at tt, took
124 s with the sparse solver and reltol 1e-4, 100 s with KLU, and 49 s with KLU and reltol 1e-3,
so the sequencer's transistors are about a quarter of the cost. The macro benches therefore use
KLU, reltol 1e-3 and a 2 ns maximum step (``.options`` in each deck), and the other benches keep
the configuration's reltol of 1e-4.
