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

Two further attempts followed the clean-clone run of 0083d18 on an 8-core 2.0 GHz machine,
where CI overran its 120-minute stop (note "Time-outs and run order in CI on a slower machine"):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
     - kept
   * - 4
     - the whole-macro benches but ``power`` (and ``demo``, ``energy_read`` and
       ``energy_write`` outside CI), and ``read``, start from the stored states with ``uic``
       instead of an operating point held at them by ``.ic`` (below)
     - ``signoff sim`` on the decks of 7d6ec5c (``rw_checker`` and ``rw_unique`` before the rails'
       initial conditions), extracted row, with eight to ten other runs: ``read`` at tt from 45.9
       to 27.5 minutes, ``standby`` from
       10 to 13 to 9.7, ``macro_sl`` from 10 to 4.9, ``rw_checker`` at ss from 63 to 47.5;
       ``read`` gave the split, its reference and the source line's rise within 0.02 % and
       0.01 mV of the run from the operating point at tt, and 0.6 % earlier and 0.05 mV lower
       at ss (0.427 ns, 26.5 mV, 8 bits of Q as before), ``standby`` the same currents to the
       printed digits, ``macro_sl`` 0.56 mV against 0.52; ``power`` so started stopped at
       176.6 ns with 'timestep too small' (note "Timestep too small after a failed Newton
       attempt"), so it keeps the operating point
     - yes, but for ``power``
   * - 4a
     - ``read`` also at reltol 1e-3, as the whole-macro benches
     - ``read`` at tt in 9.8 minutes against 27.5, with its split 1.4 % early, its reference
       2.1 %, the source line's rise 0.5 mV higher (0.65 mV at ss) and WL at WLOFF 2.4 mV
       against 4.5; ``read`` at five corners took about 160 of the clean-clone run's
       core-minutes at 1e-4
     - yes
   * - 5
     - ``decode`` simulates the sequencer less its write-data path (below); ``rw_unique``'s cases
       move to a bench of their own, ``rw_cases``, so that no single run is much longer than
       ``rw_checker``
     - ``decode`` at ss from 28 to 15 minutes; ``rw_cases`` 240 of 240 bits at tt in 24.5
       minutes with eight other runs
     - yes

Initial conditions and the operating point
------------------------------------------

Every bench that needs the cells in a stored state gives it as ``.ic``. In the operating point
before a transient, ngspice holds each such node by clearing its matrix row against every node
of the circuit at every Newton load, so the cost of a load grows with the number of initial
conditions times the number of nodes. The ``macro_sl`` deck cut to 40 ns at tt (544 initial
conditions, 27,221 equations, alone on the machine) spent 203 s of its 282 s in that operating
point: 308 iterations at 0.65 s a load, against 0.05 s a load in the transient. The same
operating point without the ``.ic`` took 16 s, but left every cell balanced at 0.85 V, and
``.nodeset`` did the same, because gmin stepping lets the nodesets go. ``read`` holds two
copies of the array (1,024 initial conditions): its operating point had not finished after
12 minutes, and with the true nodes alone (512) it took 471 s with eight other runs.

With ``uic`` the transient starts from the ``.ic`` states and every other node at 0 V, and no
operating point is solved. Every whole-macro bench and ``read`` now start so. Their ``.ic`` also
puts every row's VDDS and VSSS at VSSH, their idle level, because from 0 V only the weak clamps
of ``slsw`` bring VSSS back (at ss an idle row's VSSS was still at 0.36 V 15 ns after a start
without it). The whole-macro benches give everything else their two reset cycles to settle:
4 ns after the start the idle rows' stored 0s sit at VSSH within 2 mV. ``read`` has its first
CLK rise at 15 ns, and every window of its figures starts there; with a first rise at 5 ns,
the idle word lines' peak (0.32 V, 0.4 ns after the start) and the settling charge entered
``idle_wl_mv`` and ``vssh_fc``. ``standby`` at tt and ff gave the same figures as from the
operating point to the printed digits (34.459 and 34.733 nA at tt, 2068.7 nA at ff, 64 bits).
Neither start is the settled idle state: the operating point holds the stored 0s at 0 V, so the
idle source lines start at 0.17 V, and from ``uic`` nodes that float in idle, such as KSM in
each ``slctl`` (0.12 V 15 ns after the start against 0.54 V in the operating point), are still
settling when ``read`` begins. ``read.vssh_fc``, which is printed and holds no row, took
87.7 fC at tt against 70.7 fC (113.7 against 63.6 at ss), and ``read.overlap_ps`` 1,102 ps
against 1,090 at tt (1,947 against 2,060 at ss).

The sequencer in ``decode``
---------------------------

``decode`` judges the address path from CLK to each row's select. The sequencer's 16 data
registers, 16 write latches and 16 DW buffers (about 900 of its 1,472 transistors) neither
drive nor load that path: the registers are clocked by the gated ``data_clock``, not by CLK, and
the latches open on ``data_open``. ``scripts/gen_decode_bench.py`` therefore builds
``seq_address`` from ``ip/seq.sp`` by dropping the cells behind the DW outputs that take
neither CLK, WLEN nor WREN, and loads every net they leave (``data_clock``, ``data_open``,
RST_N and the D inputs) with their pin capacitance from the kit's Liberty; it refuses a
sequencer in which a dropped cell drives anything kept. On the same design at ss the
figures moved by less than the bench's resolution: CLK rise to SEL 2.774 ns against 2.782,
SEL to VSSS 0.659 ns against 0.659, and the worst old row's SEL fall 1.942 ns against 1.876.
The single falls moved by up to 0.12 ns either way, because ``sel_fall_ns`` is the time a
comparison stays true, integrated over the time points, so it resolves no finer than the local
step.
