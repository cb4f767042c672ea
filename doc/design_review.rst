Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner and recomputing its budgets. A second review of the plan added cases R-1 to R-3.
Each row gives the failing case, its severity, the fix in this design and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Idle leakage at ff, 1.32 V, 85 C with minimum-length cells: the pull-up alone exceeds the
       200 pA a bit limit, and the source-line gain shrinks when hot.
     - high
     - Cell lengths taken from the ff 85 C off-current tables (pull-up L = 2 um, pull-down at
       minimum length, where the halo gives its least off current); every periphery device that
       is on in idle is a thick-oxide device, so it adds no gate tunnelling.
     - ``idle`` at ff (``idle.pa_per_bit``); ``tables/off_*_ff.csv``
   * - DR-2
     - Select chain at ss: an hv chain is too slow, an lv chain on the real rails leaks 100 to
       300 pA a row.
     - high
     - lv select chain; devices that are off in idle sit on VDDS or VSSS, which one hv header and
       one hv footer (``slsw``) switch on only in access cycles.
     - ``idle`` (slctl, rowdrv and slsw currents); ``read`` (``sl_rise_mv`` at ss)
   * - DR-3
     - A decoder glitch while the address registers change opens a row whose source line is
       still at VSSH and copies the last bitline data into it.
     - high
     - WL = WLEN and SEL and MKOK, with MKOK sensed at the far end of MK by an hv input that
       tracks MN1.
     - ``rw_unique`` and ``rw_checker`` address orders (0111 to 1000, 0011 to 1100)
   * - DR-4
     - On deselection MK falls slower than HD rises, so MN1 and MN2 overlap and VSSH is shorted
       to VSS.
     - medium
     - ``slctl`` enables the HD pull-up only once MK is sensed low, and the MK pull-up only once
       HD is sensed low.
     - ``read.overlap_ps`` and ``read.vssh_fc``; ``power.vssh_uw``
   * - DR-5
     - A read followed by a write or an idle cycle loses its sense-amplifier enable, and
       precharge has no trigger after a write.
     - high
     - The sequencer keeps access-active and read-pending registers for the access it completes.
     - ``rw_unique`` repeats and write-then-read pairs; ``power.correct_bits``; ``seq_bench``
       (not built yet)
   * - DR-6
     - A whole-macro transient may take 20 to 90 minutes a corner and break the CI time limit.
     - high
     - Macro runs save only the outputs they strobe, use KLU and a maximum step set for the
       quiet windows; each bench's ``minutes`` follows its measured run time.
     - Run times in the README
   * - DR-7
     - ``power`` at tt may exceed 320 uW once the MK net, PRE_N and the sequencer are counted.
     - medium
     - lv MK driver near the MN1 gates; each block group has its own supply in ``power``.
     - ``power`` breakdown
   * - DR-8
     - Pass-gate overlap tunnelling and pull-down channel tunnelling compress the leakage ratio.
     - medium
     - Pass gates at minimum width; tunnelling counted in the leakage figures.
     - ``idle`` breakdown; ``tables/gate_on_*.csv``; ``model`` (not built yet)
   * - R-1
     - Write 0x5555 to row 0 then 0xAAAA to row 15: the data registers change before WREN and
       row 0's word line have fallen, so row 0 can take row 15's data.
     - high
     - A latch on each DW line, transparent only while the buffered WREN and WLEN are low.
     - ``rw_unique`` ordering case (``rw_unique.case_bits``)
   * - R-2
     - An unselected row beside an accessed one sees VDDS and VSSS on full rails, so its select
       chain leaks at full strength.
     - medium
     - Not fixed yet; per-row switching of the driver rails is the planned fix.
     - ``idle.swon_ratio`` and ``idle.swon_pa_per_bit``, listed as unmet
   * - R-3
     - After a read the columns must not precharge before the sense amplifier resolves, yet after
       a write or in an idle cycle they must precharge at once, and both cases look alike to
       ``colpre``.
     - high
     - Precharge is on while PRE_N is low or DONE is high; after a read the sequencer holds PRE_N
       high until SAE falls.
     - ``rw_unique`` read, idle, read case
