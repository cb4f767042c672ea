Timestep too small after a failed Newton attempt
================================================

The macro benches and ``decode`` run ngspice with KLU, gear integration and reltol 1e-3, and every
transistor is the kit's PSP 103 model loaded through OSDI. When a Newton attempt at a new time
point fails, ngspice rejects the point, divides the step by 8 and tries again. ngspice raises
itl4 to at least 100, so each failed attempt costs 100 iterations.

Symptom
-------

``decode`` at ss with reltol 3e-3 stopped at 498.773 ns with 'timestep too small', a step of
1.25e-21 s and "trouble with node xseq.n55". The step is one eighth of the smallest step ngspice
allows, 1e-11 of the 1 ns maximum step. ``rw_checker`` at sf with reltol 3e-3 stopped in the same
way at 222.45 ns (step 2.5e-21 s, 2 ns maximum step, node ``xdut.xseq.n55``). The same deck stops
at the same time on every run.

Cause
-----

The named node is not where the trouble lies. The node that is reported is the first node that
ngspice's convergence test finds outside its tolerance, and ``n55`` is the first unknown in
the matrix after the supply nodes, with ``clk`` next. Those are the nodes named in every stop
listed in the note "Run time of the whole-macro benches".

At the stop, the solution holds NaN. After the abort, ``@device[vgs]``, ``[vds]`` and ``[ids]``
were printed for 114 devices (XU0 and XU28 in the sequencer, the decoder and select control of
row 13, and the select control of row 5). Every one of them was last evaluated at NaN, so the final
attempts iterated on NaN. For a NaN, the convergence test returns without recording a node, so the
message names whichever node an earlier iteration left behind.

After a failed attempt, ngspice does not go back to the last accepted solution. The next attempt
starts from the last iterate of the failed one. ngspice's built-in models are free of this,
because they extrapolate their own terminal voltages from their stored state. The OSDI devices are
evaluated at the last iterate. Once one attempt ends at NaN, every retry starts from NaN and fails,
whatever its step, until the step falls below the minimum. The stopped time point took 1,313
iterations, that is 13 attempts of about 100.

The circuit at that point is sound. The last accepted step was 386 ps, in which MKB of row 13's
select control fell from 1.0 to 0.27 V at the word line's end, 3.7 ns after the CLK rise. When the
deck was restarted from that point (every node as ``.ic``, sources held), it ran 3 ns on with 2
rejected points in 25. When the whole run was started from the same operating point given as nodesets
(largest difference 2.7 mV, at ``xseq.xu28.net3``), it reached 725 ns with reltol 3e-3. Which
attempt first produced the NaN cannot be seen without a debug build of ngspice.

Fix
---

Nothing in the design changes, and wire loads or a capacitor on ``n55`` would only move the stop.
The benches keep reltol 1e-3. On this reproducer, which is the decode bench at ss, that setting
reached 725 ns in 924 s, with 45,335 iterations and 1,731 rejected points. A run at reltol 3e-3
from nodesets took 796 s, 35,223 iterations and 579 rejected points. Both runs used one thread,
with two runs at a time. A lasting fix belongs in the simulator, which must restore the last
accepted solution before it retries a time point, and ngspice-45 has no option for this. If a
bench stops this way, check it as follows:

- The step must be one eighth of the minimum step.
- The named node must be the first free node in the initial transient solution.
- A print of ``@device[vgs]`` after the abort must show NaN.

If all three hold, the stop says nothing about the circuit at that time.

.. list-table::
   :header-rows: 1

   * - run (``decode``, ss)
     - result
   * - reltol 3e-3, as generated
     - stopped at 498.773 ns, last point 1,313 iterations, same stop on three runs
   * - the same, devices printed after the abort
     - NaN at all 114 devices printed
   * - reltol 3e-3, operating point from nodesets
     - 725 ns, 796 s
   * - the last accepted point as ``.ic``, 3 ns
     - 3 ns, 2 of 25 points rejected, 13 s
   * - reltol 1e-3, as generated
     - 725 ns, 924 s
