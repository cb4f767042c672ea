Power of alternating reads and writes
=====================================

``benches/power.sp`` runs the macro at tt, 1.2 V, 25 C with each block group on its own supply:
eight words are written, and then 16 cycles alternate a write of new data to an odd row with a
read of an even row, each access to a new row. The figure is the VDD power of every group plus
the magnitude of the VSSH power, averaged over those 16 cycles. The bench's drivers and output
loads have a supply of their own and are not counted. Every read of the window is checked
(``power.correct_bits``, 128 of 128).

Attempt 1
---------

The first whole-macro run (``signoff sim signoff/pawretain.toml power --corner tt``, schematic)
gave 707.8 uW against the specification's limit of 320 uW.

.. list-table::
   :header-rows: 1

   * - group
     - uW
     - allocation in the plan
   * - ``colpre`` (bitlines, precharge, write drivers)
     - 330.0
     - 50 for the bitlines, 30 for PRE_N, WREN and data
   * - ``sa``
     - 160.3
     - 25
   * - ``seq``
     - 167.8
     - 95
   * - ``slsw`` (VDDS: MK, SEL and WL pull-ups)
     - 31.5
     - 70 for MK and the source line
   * - ``rowdrv``, ``row``, cells, VSSH
     - 18.2
     - 20

After MN1 was widened from 20 to 28 um for the source-line rise at ss, the CI run gave 716.7 uW,
with the select rails at 38.5 uW against 31.5 uW before.

Attempt 2
---------

Four changes, each from a measured cause:

- A self-timed word line. ``ip/replica.sp`` holds one cell stack on a replica bitline loaded
  like a real one, driven from WLEN by a copy of the word driver. Its trip ends WLP, which the
  word drivers take in place of WLEN, and an lv pMOS at each driver (KILL_N) raises the word
  gate's output, so the word line falls within about 0.3 ns of the trip. The pulse is 0.76 ns at
  tt and 1.4 ns at ss, and a read splits the bitlines by about 0.95 V at tt instead of the full
  supply.
- Precharge off during a write. Waveforms of the column supply showed 1.7 pC in the first
  nanosecond of each write after a read, when DONE still held precharge on against the write
  drivers (note "Precharge against the write drivers after a read").
- A smaller sense-amplifier pair, 2/1 um in place of 16/0.26 um, because the amplifier's charge
  follows the pair's gate area (note "Sense-amplifier energy against the input pair"). The
  offset sigma stays at 9.5 mV or less at every corner.
- The kill device on the word gate rather than on the word line, after the first version fought
  the word driver on every access (note "Word-line kill device").

The run (``signoff sim signoff/pawretain.toml power --corner tt``, schematic) gave 476.3 uW with
128 of 128 read bits.

Attempt 3
---------

The sequencer drew 156.6 uW of this alone with its loads estimated, 127.9 uW of it inside the
cells: 39.9 uW in the 12 control registers, 25.8 uW in the 16 data registers, 20.3 uW in the 16
DW latches, 24.6 uW in gates and 16.4 uW in buffers. With the self-timed word line, the previous
write's word line has closed long before the CLK rise at which the data registers load the next
word, so the DW latches went. WLEN now drives only the replica, so its buffer is a buf_2. The
sequencer's netlist also gained estimated wire loads (1 fF a net and 0.5 fF a pin), which the
whole-macro runs needed to converge (note "Run time of the whole-macro benches").

The run gave 448.0 uW with 128 of 128 read bits, against the specification's limit of 320 uW:

.. list-table::
   :header-rows: 1

   * - group
     - first circuit (uW)
     - attempt 3 (uW)
     - budget (uW)
   * - ``seq``
     - 167.8
     - 135.4
     - 95
   * - ``colpre`` (bitlines, precharge, write drivers)
     - 331.4
     - 115.2
     - 60
   * - ``sa``
     - 160.3
     - 100.7
     - 70
   * - ``slsw`` (VDDS and VSSS: MK, SEL, word-line and kill pull-ups)
     - 38.5
     - 45.1
     - 40
   * - ``replica``
     - none
     - 17.0
     - 5
   * - ``rowdrv``
     - 4.7
     - 21.1
     - 20 with the next three
   * - ``row``, cells, VSSH
     - 14.0
     - 13.5
     -
   * - total
     - 716.7
     - 448.0
     - 290

``rowdrv`` rose because, while KILL_N is low, the kill pMOS of every unselected row joins its
word gate's output (held at VDD) to VDDS, so part of VDDS's charge now comes through the word
gates instead of the header. 448.0 uW is the best figure measured.

The levers not tried yet, largest first: a shorter read pulse (two replica stacks end a read at
about half the swing, but leave 0.15 ns of write margin at sf, 0 C, where one stack leaves
0.45 ns, so reads and writes need pulses of their own), write drivers and bitline precharge on a
reduced swing, clock gating of the control registers in cycles whose inputs do not change, and a
sense amplifier whose latch devices are smaller at the cost of offset margin (9.5 mV against
12 mV at ff).

The circuit as built
--------------------

The replica and the kill devices of attempts 2 and 3 are set aside for now. With them,
``rw_checker`` and ``decode`` at ss stopped with 'timestep too small' about 1.6 to 2.8 ns after a
CLK fall, the time of the replica's kill edge (note "Run time of the whole-macro benches"), and
the same stop later met ``decode`` at ss without the replica, so the cause is not settled. The
circuit as built keeps the two column changes, which need no pulse: precharge held off while
WREN is high, and the 2/1 um sense-amplifier pair. Without the self-timed word line the DW
latches stay, because the word line of a write still closes after the CLK rise. In the CI run named in the README's
results (schematic, tt) it drew 521.3 uW with 128 of 128 read bits:

.. list-table::
   :header-rows: 1

   * - group
     - uW
   * - ``seq``
     - 180.4
   * - ``colpre``
     - 145.9
   * - ``sa``
     - 100.4
   * - ``slsw``
     - 51.8
   * - ``row`` (``slctl`` and the source-line drivers)
     - 30.4
   * - ``rowdrv``, cells, VSSH
     - 12.5
   * - total
     - 521.3

Against the first circuit the columns are 185 uW lower and the sense amplifiers 60 uW lower,
while the sequencer rose by 13 uW and ``row`` by 23 uW. The sequencer drives the address
lines, which now also carry the decoder's SEL pull-downs, and ``row`` now holds the source-line
drivers' MIM capacitors and the new devices of ``slctl``; neither rise was split further.

On the drawn row
----------------

With every bench on the drawn row's extraction and ``slctl`` resized for its loads, the clean-clone
CI run of commit 853c7f8 (extracted row, schematic periphery, tt) gave 650.65 uW with 128 of 128
read bits: columns 200.2, sequencer 180.7, sense amplifiers 100.8, ``slsw`` 88.2, ``row`` 65.8,
and ``rowdrv``, cells and VSSH 15.0 uW. The columns rose by 54 uW and the select rails and
``row`` by 71 uW against the schematic row. The extracted bitlines, source lines, MK and HD
carry more than their schematic estimates, and the wider ``slctl`` devices switch more charge.
The split of the column rise between bitline and precharge load was not measured.

Attempt 4: rails of each row's own
----------------------------------

Each row now has its own select rails with a 48 um header and a 24 um footer switched by its own
select, the address is predecoded, precharge and SAE wait for the replica word line, and MN1 is
28 um. The redrawn row (bitlines inside their cells) was extracted. ``signoff sim
signoff/pawretain.toml power --corner tt`` on commit fe01fd2 (extracted row, schematic
periphery) gave 664.5 uW with 128 of 128 read bits:

.. list-table::
   :header-rows: 1

   * - group
     - uW
     - floor
     - budget
   * - columns (``colpre``)
     - 193.2
     - 77
     - 80
   * - sequencer
     - 185.0
     - 60
     - 62
   * - sense amplifiers
     - 107.6
     - 66
     - 72
   * - ``slsw`` (headers, footers, clamps)
     - 88.5
     - 53, with SEL, MK and WL
     - 55
   * - ``row`` (``slctl`` and the source-line drivers)
     - 50.2
     - 14
     - 22
   * - ``rowdrv``
     - 38.2
     - 15, with the cells and VSSH
     - 15
   * - cells and VSSH
     - 1.7
     -
     -
   * - total
     - 664.5
     - 290 to 300
     - 314

The total is 11.9 uW above the CI figure of the shared rails. Each access now swings two rows'
header and footer gates (72 um of thick oxide, about 0.16 pF a row) and the predecoded lines,
while the shared rails' larger switches moved once a cycle. The row fell by 15.6 uW with the
lighter MN1 and the redrawn row's shorter wires. The columns and the sense amplifiers hardly
moved, because every read's word line still stays open for the whole phase and the bitlines
swing fully. The levers of the next attempt are the self-timed word line, the sense amplifier's
energy and the sequencer's registers.

With the rebuilt ``slctl`` (HD passed straight to MK's pull-up), the clean-clone CI run of
ab42907 gave 674.5 uW with 128 of 128 read bits. Its breakdown was not taken out of that run.
