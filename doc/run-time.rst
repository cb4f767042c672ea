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

Where the time goes
-------------------

A 100 ns cut of ``decode`` at tt (the sequencer and 16 decoders with their lumped row loads,
2,692 PSP devices, 1,472 of them in the sequencer) was timed with ngspice's ``rusage`` on the deck
that signoff writes. Of its 121 s, 111 s went to loading the matrix, that is to evaluating the
PSP devices, and 6 s to factoring and solving it. The run took 1,272 time points (256 of them
rejected) and 5,725 Newton iterations, about 20 ms an iteration. So the run time follows the
number of devices times the iterations, and the solver is not the limit.

.. list-table::
   :header-rows: 1

   * - setting on the 100 ns cut
     - iterations
     - time points (rejected)
   * - KLU, reltol 1e-3, gear (as the benches run)
     - 5,725
     - 1,272 (256)
   * - the same with reltol 3e-3
     - 4,242
     - 778 (91)
   * - the same with trapezoidal integration
     - 10,610
     - 768 (112)
   * - the same with abstol 1e-10 and vntol 1e-4
     - 5,529
     - 1,272 (256)
   * - the same with chgtol 1e-15 and xmu 0.5
     - 10,818
     - 2,863 (751)
   * - the same with a 0.1 fF shunt on every node (cshunt)
     - 5,723
     - 1,267 (253)

Only a looser reltol saves time, about a quarter, and reltol 2e-3 already stopped ``rw_checker``
at ss (above), so the benches keep reltol 1e-3. With the drawn row's extraction in place of the
schematic row, ``rw_checker`` at tt took 30.8 min against 24.3 to 27.7 min before.

Convergence after a CLK fall
----------------------------

With the self-timed word line of attempt 2 in ``doc/power.rst``, ``rw_checker`` and ``decode`` at
ss stopped with 'timestep too small' (trouble with node ``clk`` or the sequencer's inverted clock
``n55``) 1.6 to 2.8 ns after a CLK fall, the time of the replica's kill edge. Moving the circuit
moved the stop rather than removing it: estimated wire loads on every net of the sequencer's
netlist moved it from 51.5 to 151.8 ns in ``rw_checker`` at ss, and loads on WLEN and WLPB in the
replica moved it from 41.6 to 81.6 ns in a 100 ns cut of ``decode``. Each setting below was run
on that cut at ss, with KLU:

.. list-table::
   :header-rows: 1

   * - setting
     - result on the 100 ns cut
     - result on a whole run at ss
   * - reltol 1e-3, gear
     - stopped at 41.6 ns
     - ``rw_checker`` stopped at 151.8 ns
   * - reltol 1e-3, gear, maxord 2, or itl4 50 to 100
     - stopped at 41.6 ns
     - not run
   * - reltol 1e-3, gear, gmin 1e-11
     - stopped at 41.6 ns (node ``xseq.xu8.b``)
     - not run
   * - reltol 1e-3, gear, chgtol 1e-16
     - reached 100 ns
     - not run
   * - reltol 2e-3, gear
     - reached 100 ns
     - ``rw_checker`` stopped at 22.8 ns
   * - reltol 1e-3, trapezoidal (xmu 0.5 or 0.49)
     - reached 100 ns
     - ``decode`` stopped at 38.6 ns, ``rw_checker`` at 526 ns
   * - reltol 2e-3, trapezoidal, xmu 0.49
     - not run
     - ``decode`` stopped at 22.7 ns, ``rw_checker`` at 98.6 ns

The same cut also reached 100 ns when it was rerun by hand from the deck that signoff had written
and stopped, so the stop is sensitive to details that should not change the solution. ``decode``
at ss also stopped at 78.5 ns without the replica, with the sequencer's wire loads, the lumped
pass-gate loads and trapezoidal integration. The macro benches therefore keep KLU, reltol 1e-3 and gear, on the
sequencer's netlist without wire loads, which is the set that ran at every corner before. The
cause lies in the simulator's retry after a failed Newton attempt (note "Timestep too small after
a failed Newton attempt").

CI time
-------

CI should finish within 60 minutes on 8 cores and within 200 core-minutes, so that a 2-core
machine stays inside CI's 120-minute stop. The benches that the project's rows hold at their
corners set a floor above that. Five ``rw_checker`` corners take about 155 core-minutes even
when each runs alone (30.8 min at tt), and 37 to 40 minutes each when they share 8 cores with
the other benches. ``rw_unique`` (55 min), ``power`` (15 min) and ``decode`` at every corner
(85 min) bring the whole-macro and decoder runs alone to about 300 core-minutes. The aim can't
be met with the present device count and run settings, and three attempts were made to come
closer:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
     - kept
   * - 1
     - KLU, reltol 1e-3 and a 2 ns maximum step in the whole-macro benches (above)
     - ``rw_unique`` at tt from about 65 to 30 minutes
     - yes
   * - 2
     - reltol 3e-3 in ``rw_checker`` and ``decode``, 26 % fewer iterations on the 100 ns cut
     - ``rw_checker`` stopped at ss (422.5 ns) and sf (222.5 ns), ``decode`` at ss (498.8 ns),
       each with 'timestep too small' at the sequencer's inverted clock (``xseq.n55``)
     - no
   * - 3
     - ``read``'s 15 idle rows as their charge on the bitlines and select rails; a free step
       between edges in ``sa_offset`` (5 ps to 50 ps) and ``disturb`` (50 ps to 200 ps)
     - ``read`` from 13 min to about 2, but with its split 35 to 45 % early
       (``doc/failure-lumped-idle-rows.rst``); ``sa_offset`` from 6.9 to 3.3 s a sample with
       the same offset within one bisection step (0.2 mV) in six samples, but in the clean-clone
       run of e8ed968 sample 6 at ff stopped with 'timestep too small' (node ``bl``, one eighth of
       the minimum step, as in the note "Timestep too small after a failed Newton attempt");
       ``disturb`` at ss from 59 to 46 s with its figures within 0.03 ns and 0.2 mV
     - the step limit in ``disturb`` only

The remaining lever is the number of devices. The sequencer's 16 data registers, 16 write
latches and their buffers hold about 900 of its 1,420 transistors, a third of what
``decode`` evaluates at every iteration, and the 1,536 cell transistors of a whole-macro run
are the array itself. A smaller data path in the sequencer is a design change that has not been
made.
