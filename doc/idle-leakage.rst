Idle leakage
============

An idle row keeps its cell sources at VSSH = 0.5 V, so each cell holds 0.7 V (0.82 V at ff)
with reverse body bias on its off pull-down and a negative gate-source voltage on its pass
gates. The row's own select rails are off in idle and clamped to VSSH, so every thin-oxide
pull-up on VDDS has its gate 0.7 V above its source and every thin-oxide pull-down on VSSS has
its gate 0.5 V below its source.

Bench
-----

``benches/idle.sp`` holds one extracted row with its own ``rowdrv``, ``slsw`` and the precharge
devices of its 16 columns, in four copies:

.. list-table::
   :header-rows: 1

   * - copy
     - use
   * - retention
     - selected at 5 ns and deselected at 15 ns, as a CE-low edge does, then idle
   * - reference
     - source lines tied to VSS, never selected; VDDA, ``rowdrv`` and bitline current only
   * - settled
     - retention with no access since the operating point, so every floating node sits at its
       leakage balance
   * - other rows accessed
     - selected and deselected like the retention copy, then PA, NA and WLEN toggle from 9.0 to
       9.4 us as accesses to rows on the same PA line do, and stay as in such an access with its
       word line open

``idle.ratio`` is the reference current over the retention copy's current and
``idle.pa_per_bit`` the retention copy's current over 16, both averaged from 9 to 10 us after the
deselection. ``ratio_settled`` and ``pa_per_bit_settled`` are the same figures for the settled
copy, and ``swon_ratio`` uses the last copy from 9.6 to 10 us. Each copy's current counts its
cells (VDDA), ``slctl``, ``rowdrv`` and ``slsw`` from VDD, the bitline current through the
precharge devices and the gate current that the complement lines feed into ``rowdrv``. The
``swon`` figure leaves the switching charge of the toggling lines out, because it is far larger
than a cycle's leakage and is counted by ``power``.

The bench also prints the rails' levels 1 us after deselection (``vdds_1us``, ``vsss_1us``),
their extremes in that microsecond (``vdds_peak``, ``vsss_least``) and a ``trace`` line for each
averaging window, which ``doc/plot_idle_trace.py`` draws.

Results
-------

The figures below are from ``signoff sim signoff/pawretain.toml idle --corner tt,ff -j 2``
on commit d06c6f2 (extracted row, schematic periphery), about 3.7 minutes a corner on one core
each, before the last change to ``slctl``. With that change, the clean-clone CI run of ab42907
gave a ratio of 8.11 and 4.04 pA a bit at tt, 7.30 and 168.2 pA at ff, and 8.07 at tt while
another row is accessed.

.. list-table:: Idle row, 9 to 10 us after its deselection
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 25 C
     - ff, 1.32 V, 85 C
   * - ``ratio``
     - 8.04
     - 7.70
   * - ``pa_per_bit``
     - 4.08 pA
     - 159.6 pA
   * - ``ratio_settled``
     - 8.04
     - 7.70
   * - ``pa_per_bit_settled``
     - 4.08 pA
     - 159.6 pA
   * - ``swon_ratio``
     - 8.00
     - 7.43
   * - ``swon_pa_per_bit``
     - 4.10 pA
     - 165.4 pA
   * - cells (VDDA), a row
     - 44.1 pA
     - 1746.9 pA
   * - ``slctl``
     - 12.8 pA
     - 276.0 pA
   * - ``rowdrv``
     - 2.7 pA
     - 47.1 pA
   * - ``slsw``
     - 1.7 pA
     - 445.7 pA
   * - bitlines
     - 4.0 pA
     - 38.2 pA
   * - VSSH current
     - 44.1 pA
     - 1363.9 pA
   * - VDDS, VSSS 1 us after deselection
     - 0.500 V, 0.500 V
     - 0.500 V, 0.500 V
   * - VDDS highest, VSSS lowest in that microsecond
     - 1.215 V, -0.121 V
     - 1.341 V, -0.112 V

The rails leave the supplies by up to 21 mV above VDD and 121 mV below VSS for about 2 ns after
deselection, while slctl's gates move and before SELB has turned the clamps on.

The ratio at tt is within 0.5 % of its limit. Of the 65.3 pA that the retention copy draws,
``slctl`` takes 12.8 pA, most of it overlap tunnelling of thin-oxide devices whose gates face a
drain at the other rail. In ``rowdrv`` the SEL pull-up and the word-line pull-up, 1 um each,
tunnel 0.86 pA/um (off_lv_pmos_tt.csv), so any wider thin-oxide device that faces a low node in
idle takes the ratio below 8.

.. image:: idle-ratio.png

``python3 doc/plot_idle_trace.py tt=RUN/spec/idle/tt/run.log ff=RUN/spec/idle/ff/run.log`` draws
the plot from a run of both corners.
