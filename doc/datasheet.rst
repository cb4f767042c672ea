pawretain-sram datasheet
========================

pawretain-sram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 for an
always-on sensor hub. It runs at 1.2 V (1.08 to 1.32 V) and 0 to 85 C, one access a cycle at
100 MHz, with one cycle of read latency. Its main figure is the current of its idle rows. Every
row that is not being accessed keeps the sources of its cells on VSSH = 0.5 V, which you supply
from outside the macro, and only the accessed row's source lines are pulled to VSS. This
row-by-row source-line voltage control (RRDSV) cuts an idle row's current from VDD by about
eight times at typical.

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. "CI run" means the clean-clone run of ``.ci/run`` on
4d79992, and "extracted row" means the drawn row's extraction with the schematic periphery
around it.

Design
------

Each group of four cells in a row shares a source-line driver. While the row is idle, MN2, an
sg13_lv nMOS from VSSH to the source line (SL) with its gate (HD) at VDD, holds SL at VSSH. The
raised source puts reverse body bias and DIBL relief on the cells' off pull-downs, gives the
pass gates a negative gate-source voltage against the bitlines and leaves 0.7 V across each
cell. When the row is selected, HD falls to VSS first and then MN1's gate (MK) rises to VDD, so
MN1 pulls SL to VSS before the word line opens. Deselection reverses the order. The row's
control (``slctl``) senses each gate at the far end of its line before it moves the other, so
MN1 and MN2 are never on together.

The published scheme turns MN1 off with a charge-pumped negative gate rail. This macro uses an
sg13_hv (thick-oxide) nMOS for MN1 with its gate at VSS when off, and its higher threshold
replaces that rail. From the project's device tables (``tables/off_summary.csv``, ff, 85 C,
0.7 V across the device), 1 um of sg13_hv_nmos at minimum length leaks 8.8 pA, against 1215 pA for
sg13_lv_nmos. A thin-oxide MN1 with its gate at VSS would therefore leak more than the whole
row's budget, and it would need the negative rail that the macro avoids.

The price is drive. At ss, 1.08 V, 0 C with VDD on the gate, the hv device carries 23.4 uA/um at
L = 0.45 um against 202 uA/um for the lv device at L = 0.13 um (``tables/gmid_*_nmos.csv``). MN1 is
therefore 28 um wide, so that four cells read at once raise SL by less than 30 mV, and a row's
four MN1 gates hold 50.4 um2 of thick oxide. Raising MK takes 205.7 fC at tt (159.8 fC at ss,
258.1 fC at ff) from the select rail, plus about 62 fC for MK's 51.3 fF of extracted wiring.
The gate charges come from ``benches/mk_charge.sp`` (``signoff sim signoff/sim/sim.toml
mk_charge --corner ss,tt,ff`` on e314685, schematic ``sldrv``), and the wiring from the
extraction in the note "Drawn row". Every access that selects a new row pays this charge, which
is about 25 uW at 100 MHz and 1.2 V.

.. figure:: row-layout.png
   :width: 100%

   The drawn row, 16 cells, four source-line drivers and ``slctl`` at the right end. The row is
   135.66 x 16.58 um (``layout/row.py``, drawn under the kit's logic rules).

The macro is made of these blocks:

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - ``bitcell``
     - 6T cell of sg13_lv devices, pull-up L = 2 um, pull-down sources on SL
   * - ``sldrv``
     - MN1 (sg13_hv_nmos 32/0.45 um), MN2 (sg13_lv_nmos 1.2/0.13 um), a MIM capacitor from HD to
       SL, one for four cells
   * - ``slctl``
     - break-before-make control of MK and HD
   * - ``rowdrv``
     - static NAND2 decode of the predecoded lines, SEL driver and word driver,
       WL = WLEN and SEL and MKOK
   * - ``slsw``
     - one a row: thick-oxide header and footer of the row's select rails, switched by its own
       select, and the clamps that hold them at their idle levels
   * - ``replica``
     - a copy of the word driver on a replica word line, which reports when the word line has
       closed (WLOFF)
   * - ``colpre``
     - bitline precharge and equaliser, write drivers
   * - ``sa``
     - StrongARM latch, output latch and Q buffer
   * - ``seq``
     - input registers, address predecode, phases and read-pending register, synthesised into
       the kit's cells

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - input
     - clock, 100 MHz, 50 % duty cycle
   * - RST_N
     - input
     - asynchronous reset, active low
   * - CE
     - input
     - access enable, registered at the CLK rise
   * - WE
     - input
     - write (high) or read (low), registered with CE
   * - A0 to A3
     - input
     - word address
   * - D0 to D15
     - input
     - write data, registered at the CLK rise of a write
   * - Q0 to Q15
     - output
     - read data, valid t_CQ after the CLK rise that ends the read, held until the next read
   * - VDD
     - supply
     - periphery, 1.2 V
   * - VDDA
     - supply
     - cells, joined to VDD outside the macro
   * - VSSH
     - supply
     - idle source-line level, 0.5 V, from outside the macro
   * - VSS
     - ground
     -

Operation
---------

The macro registers CE, WE, A and D at the CLK rise and performs one access a cycle in two 5 ns
phases.

.. list-table::
   :header-rows: 1

   * - edge
     - what happens
   * - CLK rise
     - The inputs are registered. The old row is deselected and its select rails turn off. The
       new row's select rails turn on and its SL falls to VSS.
   * - CLK fall
     - Precharge turns off, the word line of the addressed row rises, and for a write the write
       drivers turn on.
   * - next CLK rise
     - The word line falls. Once a replica word line driven like it has closed, the sense
       amplifiers fire for a read and precharge returns.

A read registered at one CLK rise gives its word on Q after the next rise (one cycle of
latency). Q then holds until the next read completes, through writes and idle cycles. A cycle
with CE low is idle.

After reset the word lines, MK, SAE and the write drivers are off, HD is high and precharge is
on. Q is unknown after power-up and reset until the first read has completed. No supply order
is needed at power-up.

**Standby.** To enter standby, hold CE low for one CLK rise before you stop the clock. That
rise deselects the last row, whose own select rails turn off with its select and settle at their
idle levels. Stop the clock low. The data is retained with CLK stopped for any length of time,
and you resume with an ordinary access.

Timing
------

Setup and hold come from ``benches/seq_setup.sp`` and ``benches/seq_hold.sp``, which drive four
copies of the sequencer, the only block that the macro's inputs reach, through the same kit
buffers as the whole-macro benches. Each copy moves one group of inputs (CE, WE, A or D), with
bits that rise and bits that fall, and the search halves each group's offset from the CLK rise
seven times (23 ps). Setup is the least offset at which every register of the group takes the
new level within 10 % of its delay with the input settled 1.5 ns early. Hold is the least time
after the edge at which every register still keeps its old level within 10 % of the rail. A
negative figure means that the input may change that long after the edge (setup) or before it
(hold). Setup and hold are schematic figures from ``make timing`` on 4d79992's benches
(``signoff sim signoff/sim/sim.toml seq_setup seq_hold --corner ss,tt,ff``). They were measured
on the sequencer as it was before the address was predecoded, and they have not been run on the
current sequencer. The figures are the passing end of the last interval, so each is within
23 ps above the true value. D is registered later than the other inputs, because its registers
are clocked through a clock gate (CLK and the latched CE and WE), so its window lies after the
edge.

Clock-to-Q comes from ``benches/demo.sp`` on the current design (``signoff sim
signoff/sim/sim.toml demo --corner ss,tt,ff`` on e314685, schematic periphery, extracted row).
It is taken from CLK at half supply to the last changing Q bit at half supply, over three reads
of words that differ from the previous read in eight bits, with CLK from a kit buf_8 and each Q
loaded by a kit inverter. Most of it is the read's own timing after the edge. The word line
closes about 2.5 ns after the edge at ss, SAE waits for the replica word line to fall, and Q
follows the sense amplifier's latch.

.. list-table::
   :header-rows: 1

   * - parameter
     - ss, 1.08 V, 0 C
     - tt, 1.2 V, 25 C
     - ff, 1.32 V, 85 C
   * - clock period, minimum tested
     - 10 ns
     - 10 ns
     - 10 ns
   * - setup, CE
     - 0.45 ns
     - 0.28 ns
     - 0.19 ns
   * - setup, WE
     - 0.35 ns
     - 0.26 ns
     - 0.14 ns
   * - setup, A
     - 0.30 ns
     - 0.19 ns
     - 0.14 ns
   * - setup, D
     - -0.14 ns
     - -0.09 ns
     - -0.07 ns
   * - hold, CE
     - -0.19 ns
     - -0.12 ns
     - -0.07 ns
   * - hold, WE
     - -0.21 ns
     - -0.12 ns
     - -0.09 ns
   * - hold, A
     - -0.16 ns
     - -0.07 ns
     - -0.05 ns
   * - hold, D
     - 0.23 ns
     - 0.14 ns
     - 0.12 ns
   * - clock to Q, t_CQ
     - 4.56 ns
     - 2.49 ns
     - 1.71 ns

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
   * - VDD, VDDA
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - VSSH
     -
     - 0.5 V
     -
   * - temperature
     - 0 C
     - 25 C
     - 85 C
   * - CLK frequency
     -
     -
     - 100 MHz

VSSH must sink the idle rows' leakage and source each selected row's charge share. In the CI
run's ``read`` bench, one access moved 134 fC at tt (up to 170 fC at ss) through VSSH (extracted row).

Power and energy
----------------

Each access takes its energy mostly from the periphery. The figures below come from
``benches/energy_read.sp`` and ``benches/energy_write.sp`` (``signoff sim signoff/sim/sim.toml
energy_read energy_write --corner tt`` on 302457f, 1.2 V, 25 C, extracted row), which run the
whole macro at 100 MHz with an access every cycle and split the supply current by block group.
The read run writes rows 0, 2 to 14 with words of their own and then reads them in turn twice.
The write run writes a new word to each of the 16 rows. CLK comes from a kit buf_8 and each Q
drives a kit inverter. The energy an access is the average power over the 16 accesses times the
10 ns period. Every word read back was correct (256 of 256 bits in the read run, 64 of 64 in
the write run's reads).

.. list-table::
   :header-rows: 1

   * - block group
     - read, pJ
     - write, pJ
   * - sequencer (``seq``)
     - 1.17
     - 2.43
   * - bitline precharge and write drivers (``colpre``)
     - 1.88
     - 1.96
   * - sense amplifiers and Q (``sa``)
     - 2.31
     - 0.00
   * - select rails through ``slsw`` (VDDS)
     - 0.83
     - 0.83
   * - row control (``slctl``, VDD of the 16 rows)
     - 0.62
     - 0.62
   * - decoders and word drivers (``rowdrv``)
     - 0.38
     - 0.38
   * - cells (VDDA)
     - 0.00
     - 0.02
   * - VSSH
     - 0.07
     - 0.07
   * - total
     - 7.26
     - 6.31

At 100 MHz these are 726 uW for reads and 631 uW for writes. The specification limits the
average power of alternating reads and writes at tt to 320 uW, and the macro misses it (see
Status). Of the select-rail energy, 0.25 pJ is the charge of the new row's four MN1 gates
(205.7 fC from 1.2 V, ``benches/mk_charge.sp`` on e314685). In the read run VDDA took in
0.24 uW on average and the sense amplifiers' supply took in 0.19 uW in the write run, so both show
as 0.00.

Idle and standby current
------------------------

An idle row draws its current from VDDA and the bitlines through its cells, and from VDD in its
row control, its decoder and its own select rails. The ``idle`` bench holds one row with the
macro's own periphery around it. The row is accessed and then deselected as in the macro, and the
currents are averaged from 9 to 10 us after the access. A reference row has its source lines tied
to VSS. A copy of the row left idle for good gives the settled figures, and another copy stays
idle while another row's access holds the shared lines. The figures are from the CI run of
ab42907 (extracted row, schematic periphery).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.2 V, 25 C
     - ff, 1.32 V, 85 C
   * - idle row current a bit, from VDD and VDDA, 9 to 10 us after an access
     - 4.04 pA
     - 168.2 pA
   * - ratio of the reference row's current to the idle row's
     - 8.11
     - 7.30
   * - the same ratio, settled
     - 8.12
     - 7.30
   * - the same ratio while another row is accessed
     - 8.07
     - 7.06

The row's select rails are clamped to VSSH within 1 us of deselection, so the ratio is reached
almost at once after an access (``doc/idle-ratio.png``, drawn by ``doc/plot_idle_trace.py``
from a run of ``idle`` at tt and ff on commit d06c6f2, extracted row, before the last change to
``slctl``). For about 2 ns after deselection, before the clamps take
over, VDDS rises to 1.22 V at tt and 1.35 V at ff and VSSS falls to -84 mV at tt.

.. image:: idle-ratio.png

Whole-macro standby comes from the ``standby`` bench (``signoff sim signoff/sim/sim.toml standby
--corner tt,ff`` on e314685, extracted row). It writes two rows with different words and reads
one of them, holds CE low for one CLK rise and stops the clock low for 200 us, then restarts the
clock and reads both rows, with each block group on its own supply. The current is averaged from
9 to 10 us into standby (early) and over its last 20 us (settled). Every bit read, and Q held
through standby, was correct at both corners (64 of 64 bits).

.. list-table::
   :header-rows: 1

   * - block group, settled
     - tt, nA
     - ff, nA
   * - sequencer (``seq``)
     - 22.53
     - 1378.8
   * - sense amplifiers and Q (``sa``)
     - 6.12
     - 358.2
   * - bitline precharge and write drivers (``colpre``)
     - 5.09
     - 288.9
   * - cells (VDDA)
     - 0.71
     - 27.95
   * - VSSH
     - 0.75
     - 21.82
   * - row control (``slctl``, VDD of the 16 rows)
     - 0.20
     - 6.61
   * - decoders and word drivers (``rowdrv``)
     - 0.07
     - 1.13
   * - select rails through ``slsw``
     - 0.03
     - 7.13
   * - total, settled
     - 34.73
     - 2068.7
   * - total, early
     - 34.46
     - 2068.7
   * - total a bit, settled
     - 135.7 pA
     - 8081 pA

The specification compares the whole macro's standby current a bit at tt with 10 pA, the kit's
own 256x16 macro's leakage a bit at its typical corner, as a stretch goal. At 135.7 pA a
bit the macro misses it, because the sequencer, the sense amplifiers and the column periphery
stay powered in standby. A periphery power-down mode is not part of this design.

Model
-----

The Python model in ``model/`` gives the idle row's leakage at any VSSH from 0 to 0.6 V and
any temperature from 0 to 85 C, the split that a read develops by SAE, and from these the read
and retention failure rates. You run it as the ``model`` bench (``signoff sim
signoff/pawretain.toml model --corner tt``). It fits its device parameters to block runs that it
makes itself at the corner, on the extracted row's devices, and compares its idle row with the
same row on transistors. The figures below are from the model bench of the CI run at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - idle row, 16 cells and their bitlines, VSSH 0.5 V
     - 47.44 pA (transistors 48.12 pA, error 1.40 %)
     - model, extracted row
   * - same row with its source lines at VSS, over the row at VSSH
     - 10.94 at 25 C, 11.51 at 85 C
     - model
   * - split at SAE
     - 640 mV
     - model
   * - sense-amplifier offset, mean and sigma
     - -3.42 mV, 7.56 mV
     - schematic, 12 samples
   * - hold SNM at 1.2 V, mean and sigma
     - 299.1 mV, 3.73 mV
     - extracted devices, 12 samples
   * - read failure rate, a bit and the macro
     - 10^-1541, 10^-1540
     - model
   * - retention failure rate, a bit and the macro
     - 10^-399, 10^-397
     - model

The model's ratio counts the cells and bitlines only. The ``idle`` bench's ratio also counts the
row control, the decoder and the select rails, which is why it is lower. The rates are far below
anything that a test could observe, so you should read them as margins rather than as yields.
The split is 84 offset sigmas from the offset's mean, and the weaker butterfly lobe is 43 of its
sigmas from zero.

Note that the split at SAE is well short of a full swing. The word line stays open until SAE, and
the complement bitline, which should stay at VDD, follows the neighbouring column's bitline that
runs beside it in the drawn row (27.6 fF between them along the column). A copy of the ``read``
deck at tt gave 676 mV on transistors (schematic periphery, extracted row).

.. figure:: model-leakage.png
   :width: 60%

   Idle-row current against VSSH at 0, 25 and 85 C (model fitted at tt in the CI run,
   ``model/plots.py``).

.. figure:: model-ratio.png
   :width: 60%

   Idle-row current with VSSH at 0 V over that at 0.5 V, against temperature (model fitted at
   tt).

What does not apply
-------------------

The macro holds no feedback amplifier, so no stability figure is given. VSSH comes from outside
the macro and no block biases itself, so no start-up figure is given either. The macro has no
Liberty model, because it is judged by its own transistor benches and the Python model.

Status
------

The macro is not signed off. Its configuration ends ``SIGNOFF OPEN``, because the rows below
are missed and listed as open in ``signoff/pending``, and only ``SIGNOFF PASS`` is a sign-off.
The drawn row's configuration ends ``SIGNOFF PASS``. The figures come from the runs that the
README's results name (extracted row).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - ``power``, alternating reads and writes at tt
     - at most 320 uW
     - 679.5 uW
   * - ``read_q_correct``, Q of the ``read`` bench 4.5 ns after the edge that ends the read
     - 16 bits
     - 8 at ss
   * - ``disturb_sl_return``, deselection to SL back within 10 mV of VSSH, 20 samples
     - at most 10 ns
     - 12.69 ns at ss, 11.27 ns at sf
   * - ``decode_sel_rise``, CLK rise to the new row's SEL at half VDD, ss
     - at most 0.8 ns
     - 2.77 ns
   * - ``decode_vsss_on``, SEL at half VDD to VSSS at 10 % of VDD, ss
     - at most 0.3 ns
     - 0.76 ns
   * - ``leak_ratio_stretch`` (stretch)
     - at least 20
     - 8.11
   * - ``standby_stretch`` (stretch), whole-macro standby a bit at tt
     - at most 10 pA
     - 135.7 pA

The checkerboard and its inverse read back 512 of 512 bits at every corner, with Q taken 0.5 ns
before the CLK rise after the one that ends each read, as the interface above allows. The
``read`` bench takes Q 4.5 ns after that edge, before t_CQ at ss (4.56 ns), so it counts half of
a changing word as wrong there. The power is twice its limit because a read's word line stays open
until the next CLK rise, so its bitlines swing far and precharge restores them, and because the
sequencer and the sense amplifiers draw more than planned. A self-timed word line that closes
once the split has developed was tried and set aside, because whole-macro runs with it stopped
in the simulator. At ss the select chain is slower than its budget, and a deselected row's
source line takes up to 12.7 ns to return to VSSH, because the next precharge kicks it through
the bitlines while MN2 restores it. The README's open items and ``signoff/pending`` keep the full
list.
