Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner and recomputing its budgets. A second review of the plan added cases R-1 to R-3. After the first circuit had been simulated,
the findings RV-1 to RV-8 came from its runs, a review of the revised cycle added RC-1 to RC-5, and the
first whole-macro standby runs added RC-6. Runs of the drawn row's extraction added RV-9 to RV-15,
and a review of the revision that followed added RP-1 to RP-5. Whole-macro runs that look at
the idle rows' source lines and at Q's timing added RS-1 and RS-2.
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
     - ``rw_cases`` repeats and write-then-read pairs; ``power.correct_bits``; ``seq_bench``,
       every pair of operations back to back and after reset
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
     - ``idle`` breakdown; ``tables/gate_on_*.csv``; ``model``, whose gate terms are fitted at
       each run
   * - R-1
     - Write 0x5555 to row 0 then 0xAAAA to row 15: the data registers change before WREN and
       row 0's word line have fallen, so row 0 can take row 15's data.
     - high
     - A latch on each DW line, transparent only while the buffered WREN and WLEN are low.
     - ``rw_cases`` ordering case (``rw_cases.case_bits``)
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
     - ``rw_cases`` read, idle, read case
   * - RV-1
     - Row 10 written, then row 2 (A3 alone changes): at ss the old row's SEL fell 5.5 ns after the
       address through one 0.3 um hv pMOS of its NAND4, so both word lines opened for the write.
     - high
     - ``rowdrv``'s decoder pulls SELB up fast enough, and its complement-line pull-downs take
       SEL down into the drawn row's 35.7 fF of SEL wiring, so SEL falls within 2 ns of the CLK
       rise at every corner (notes "Double selection" and "Deselection with the drawn row's
       select wiring").
     - ``decode`` at every corner with the drawn row's net wiring (``decode_wrong_wl``,
       ``decode_overlap``, ``decode_sel_fall``);
       ``rw_cases`` rows that differ in one address bit; the decoder fault
   * - RV-2
     - HD fell, SL floated and MK's rise coupled through MN1's gate overlap, lifting SL from 0.50 to
       0.73 V at ss; the stored 1 then dipped to 0.79 V.
     - high
     - ``slctl`` and ``sldrv`` hold SL through MK's edges (note "Source-line edges").
     - ``disturb`` under mismatch (``disturb_flipped``, ``disturb_min_diff``, ``disturb_sl_peak``)
   * - RV-3
     - MKOK's weak keeper left HD low for 13 ns or more after deselection at ss, with SL floating at
       -0.17 V, while ``read`` stopped its window before HD returned.
     - high
     - A faster MKB pull-up in ``slctl``; ``read`` runs until HD is back and its measures must
       succeed.
     - ``disturb_sl_under``, ``disturb_sl_return``, ``disturb_hd_return``; ``read``
   * - RV-4
     - The word line fell about 1 ns after the CLK rise while DONE had turned precharge on, lifting
       the stored 0 to 0.28 V at ff.
     - medium
     - Precharge returns only once a replica word line driven like the row's has closed
       (WLOFF), so it no longer overlaps the closing word line. The self-timed word line that ends
       each pulse within 1.5 ns of the CLK fall is still set aside (``doc/power.rst``, attempts 2
       and 3).
     - ``read`` (``pre_off_to_wl_ns``, ``wl_to_pre_on_ns``); ``seq_bench``; the pulse is listed
       as open
   * - RV-5
     - ``read`` figures that cannot fail: an unsigned split, no row on ``q_correct``, an SL window
       that ended before the word line.
     - medium
     - The split is signed by the stored bit, the SL window lasts until WL is low, and
       ``read_q_correct`` holds 16 bits at every corner.
     - ``read``
   * - RV-6
     - ``power`` at 716.7 uW against 320 uW.
     - high
     - Precharge off during writes and a smaller sense-amplifier pair in the circuit as built; the
       self-timed word line and the removal of the DW latches reached 448.0 uW (``doc/power.rst``,
       attempts 2 and 3) and are set aside.
     - ``power``, listed as unmet
   * - RV-7
     - ``sa_offset`` included the kit's cells by an absolute path; the reference copy of ``idle``
       shorted VSSH through MN2 into its grounded source lines.
     - low
     - The kit's cells come from signoff; the reference row holds HD low.
     - ``sa_offset``; ``idle``
   * - RV-8
     - A whole-macro deck stopped with 'timestep too small' shortly after a CLK fall.
     - medium
     - ngspice retries a failed time point from the failed attempt's last iterate, and once that is
       NaN every retry fails (note "Timestep too small after a failed Newton attempt"). The
       benches keep reltol 1e-3.
     - ``rw_checker`` and ``decode`` at every corner; listed as open
   * - RC-1
     - The sense amplifier's offset grows as its pair shrinks while its energy follows the pair.
     - high
     - The pair is 2/1 um; its charge follows the gate area, not the width (note "Sense-amplifier
       energy against the input pair").
     - ``sa_offset`` at every corner; ``power`` breakdown
   * - RC-2
     - The word line falls about 1 ns after its trigger through the hv pull-down, so the read
       swing stays large.
     - medium
     - A kill pMOS at each word driver that raises the word gate's output (note "Word-line kill
       device"); set aside with the replica.
     - listed as open
   * - RC-3
     - The word-line pulse had no block of its own, and a replica column in each row would cut
       the leakage ratio.
     - high
     - A replica block outside the rows, its cell on a source line of its own at VSSH in idle,
       reached 8.03 in ``idle`` with the replica counted (``doc/power.rst``, attempt 3); set aside
       until the whole-macro runs with it converge.
     - listed as open
   * - RC-4
     - The power budget summed to the limit with no line for the pulse or for holding SL.
     - medium
     - Budget of 290 uW with lines for both.
     - ``power`` breakdown in ``doc/power.rst``
   * - RC-5
     - Address coverage at five corners in whole-macro runs would take CI past its time limit.
     - high
     - The short ``decode`` bench covers address changes at every corner and takes the decoder
       fault; ``rw_cases`` at tt adds rows that differ in one bit.
     - README run-time table
   * - RC-6
     - The macro enters standby with the clock stopped right after an access: the select rails
       stay on, because SWON falls only at the second CLK rise with CE low, and the row last
       accessed stays selected until the first.
     - medium
     - The datasheet asks for two CLK rises with CE low before the clock stops.
     - ``standby`` holds CE low for two rises before it stops the clock and checks every stored
       bit after it
   * - RV-9
     - An access, one CE-low edge and a stopped clock left the shared select rails on, because SWON
       fell only at the second CE-low edge.
     - high
     - SWON is gone. Each row's rails are switched by its own select, and the sequencer's
       predecoded lines are all low after one CE-low edge, so that edge deselects the last row and
       turns its rails off. The deselection completes on devices fed from VDD and VSS.
     - ``seq_bench`` (standby after a write and after a read, one CE-low edge each); ``standby``
       (one CE-low edge, 37.6 nA 10 us after it at tt, 64 of 64 bits)
   * - RV-10
     - ``idle`` started from settled rails, while after a real access the shared rails kicked beyond
       the supplies and drifted back by leakage (ratio 1.04 after 10 us at tt).
     - high
     - ``slsw`` is one a row, with a header and footer switched by the row's own select and clamps
       that hold both rails at VSSH in idle. ``idle`` starts from an access and averages 9 to 10 us
       after it, beside the settled figures.
     - ``idle`` (``ratio``, ``pa_per_bit``, their settled copies, rails at VSSH 1 us after
       deselection); the rails still pass the supplies for about 2 ns after deselection (listed
       as open)
   * - RV-11
     - After a write, PRE_N fell at the CLK rise while the written row's word line was still
       closing.
     - medium
     - The sequencer holds PRE_N high and SAE low until the replica's WLOFF reports the word line
       closed.
     - ``seq_bench`` and its fault ``precharge_before_word_line_closes``; ``read``
       (``pre_off_to_wl_ns``, ``wl_to_pre_on_ns``)
   * - RV-12
     - The sense amplifier's output latch has no reset, so Q is unknown after RST_N.
     - low
     - The datasheet states that Q is unknown after power-up and reset until the first read has
       completed.
     - datasheet (Operation); ``seq_bench`` leaves Q unchecked from a reset pulse until a read
       completes
   * - RV-13
     - ``read`` tied the 15 idle rows' WL and SEL to ground.
     - low
     - Every idle row in ``read`` has its own ``rowdrv`` and ``slsw``.
     - ``read`` (``idle_wl_mv``)
   * - RV-14
     - At ss, SEL to MKOK took 4.19 ns against 1.5 and SL came back to VSSH 15.0 ns after
       deselection.
     - high
     - MN1 is 28 um, and the interlock passes HD straight to MK's pull-up and starts HD's fall on
       thick oxide from VSS (note "Select timing and MN1 attempts"). SEL to MKOK is 3.29 ns at ss
       and SL returns within 9.45 to 10.83 ns, so both stay open.
     - ``disturb`` (``select_ns``, ``sl_return_ns``); listed as open (``select_budget_ss``,
       ``disturb_sl_return``)
   * - RV-15
     - Neighbouring columns' bitlines ran side by side at minimum spacing, 1.72 fF a row between
       them, and halved a small read split.
     - medium
     - The redrawn row runs each bitline inside its cell between grounded edge lines: 0.115 fF a
       row to another column (note "Drawn row").
     - ``read`` (``droop_mv`` with the neighbours reading opposite data, 88 mV at ss)
   * - RP-1
     - In a read after a read, DONE held precharge on into the next word line.
     - high
     - DONE holds its column's precharge on only while SAE is high.
     - ``read`` (read after a read); ``rw_checker``
   * - RP-2
     - The power budget lay below its loads' floors.
     - high
     - ``doc/power.rst`` gives each part against the floors of C V^2 f (attempt 4, 664.5 uW).
     - ``power``, listed as open
   * - RP-3
     - A kill device fighting a word gate whose inputs stay high draws current for most of each
       cycle.
     - high
     - The replica's trip is to gate the word gates' enable. Not built yet.
     - listed as open (``self_timed_word_line``)
   * - RP-4
     - Rails shared by a group of rows leave the group's other rows leaking during an access, and
       a SEL driver on the rails that SEL switches never rises.
     - high
     - Rails of each row's own, switched by the row's select. The decode sits on VDD and VSS in
       thick oxide, and its output SELB turns the header on, so SEL's pull-up on VDDS can rise.
     - ``idle`` (``swon_ratio``); ``decode`` (``sel_rise_ns``, ``vdds_on_ns``, ``vsss_on_ns``);
       the ss budget is listed as open
   * - RP-5
     - One pulse cannot give both a small read swing and a write at sf.
     - medium
     - Reads and writes are to take pulses of their own from the replica. Not built yet.
     - listed as open (``self_timed_word_line``)
   * - RS-1
     - ngspice left VSSH unconnected at position 115 of the array's instance line, so idle rows
       floated in every whole-macro run.
     - high
     - Supplies first on the array's ports, and the generator refuses a late parameter-named node.
     - ``macro_sl`` (``macro_sl_idle``); unit test
   * - RS-2
     - The read-back benches took Q before t_CQ at ss, and the datasheet's t_CQ and energy came from
       an earlier design.
     - medium
     - Q is taken just before the next rise, and t_CQ and energy are rerun.
     - ``rw_checker`` at ss; ``demo``, ``energy_read``, ``energy_write``
