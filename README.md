# pawretain-sram

pawretain-sram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 at 1.2 V
(1.08 to 1.32 V, 0 to 85 C) for an always-on sensor hub. Every idle row keeps the sources of its
cells on VSSH = 0.5 V, and only the accessed row's source line is pulled to VSS. This row-by-row
source-line voltage control (RRDSV) cuts the idle current of a row by more than eight times. The
source-line pull-down MN1 is a thick-oxide sg13_hv nMOS, whose threshold replaces the negative
gate rail of the published scheme, and MN2, an sg13_lv nMOS from VSSH, holds the line while the
row is idle. VSSH and the clock come from outside the macro.

The circuits are hand-written SPICE on the kit's transistors, sized from the device tables in
`tables/`. The sequencer is SystemVerilog synthesised into the kit's standard cells and simulated
as transistors with the rest of the macro.

The datasheet, `doc/datasheet.rst`, describes the macro's ports, cycle, timing, energy and
standby current for a user of the macro.

## Block diagram

```
 CLK RST_N CE WE A[3:0] D[15:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+ PA/PB/NA/NB WLEN +-----------+ WL, SEL   +------------------------------+
 | seq: registers, predecode, |----------------->| rowdrv x16|---------->| row x16                      |
 | phases, read-pending       |                  | NAND2,    |<----------|  16 bitcell, 4 sldrv, slctl |
 +---+------------------+-----+                  | word drv  |   MKOK    +--+-------------+-------------+
     ^ WLOFF            | PRE_N WREN DW SAE      +-----+-----+              | SL0..3      | BL/BLB[15:0]
 +---+-----+            v                        SEL,  | SELB               |             |
 | replica |  +----------------------+           +-----v-----+  VDDSr,    |             |
 | word    |  | colpre x16: precharge|<--------- | slsw x16  |  VSSSr     |             |
 | line    |  | equaliser, write drv |   BL/BLB  | hdr, ftr, |---> row r  |             |
 +---------+  +----------------------+           | clamps    |  and rowdrv r            |
                         |                       +-----------+            |             |
                         +-------------------------------------------------+-------------+
                         |          +--------------------------+
                         +--------->| sa x16: StrongARM, latch |---> Q[15:0]
                                    +--------------------------+
```
| block | file | contents |
|---|---|---|
| `bitcell` | `ip/bitcell.sp` | 6T cell of sg13_lv devices, pull-down sources on the row's source line |
| `sldrv` | `ip/sldrv.sp` | MN1 (sg13_hv_nmos, SL to VSS), MN2 (sg13_lv_nmos, VSSH to SL) and a MIM capacitor from HD to SL, one per four cells |
| `slctl` | `ip/slctl.sp` | break-before-make control of MK and HD, MKOK sensed at the far end of MK |
| `row` | `ip/row.sp` | 16 cells, 4 `sldrv`, 1 `slctl` |
| `rowdrv` | `ip/rowdrv.sp` | static NAND2 decode of the predecoded lines with SEL pulled down from their complements, WL = WLEN and SEL and MKOK |
| `slsw` | `ip/slsw.sp` | one a row: hv header (VDDS) and hv footer (VSSS) switched by the row's own select, with clamps to the idle levels |
| `colpre` | `ip/colpre.sp` | precharge while PRE_N is low, or DONE is high and WREN is low; equaliser, write drivers |
| `sa` | `ip/sa.sp` | StrongARM latch, DONE once resolved and while SAE is high, output latch and Q buffer |
| `replica` | `ip/replica.sp` | copy of the word gate and driver on a word line loaded like a row's; WLOFF while WLEN is low and that line is low |
| `seq` | `rtl/pawretain_seq.sv`, generated `ip/seq.sp` | input registers, address predecode, phases, read-pending register, DW latches |
| `array`, `pawretain_sram` | generated `ip/array.sp`, `ip/pawretain_sram.sp` | 16 rows; the whole macro |
| drawn row | `layout/row.py`, GDS built into `build/gds/row.gds` | the row under the kit's logic rules, 135.66 x 16.58 um |

The macro's ports are CLK, RST_N, CE, WE, A0 to A3, D0 to D15, Q0 to Q15, VDD (periphery),
VDDA (cells), VSS and VSSH. VDD and VDDA are joined outside the macro and kept apart so that
benches can measure each.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit 00980cd with an empty
HOME, on an 8-core 2.0 GHz machine, whose `make check` ran `signoff run` on
`signoff/pawretain.toml` and then on `signoff/row.toml` with `-j 8`, unless the row says
otherwise. The macro's configuration ended its specification check OPEN after 98.7 minutes: the five rows that missed (power, decode_sel_rise, decode_vsss_on, disturb_sl_return and read_q_correct at ss) are listed in `signoff/pending`, so it ended SIGNOFF OPEN, and the row's configuration ended SIGNOFF PASS. Every bench that holds the row
simulates the drawn row's extraction with the schematic periphery ("extracted row" below).
`decode` holds no row: it loads each decoder with a schematic row control and the drawn row's
extracted wiring on WL, SEL, MKOK, MK and HD, and drives them from the sequencer less its
write-data path ("schematic, drawn wiring"). `sa_offset` and `hold_snm` run on the schematic.
The model's figure compares it with the extracted row, and the sequencer's bench and flow judge
the logic. The limits are the specification's, and "own row" marks a row that the project added
to its configuration. Rows marked open are listed in `signoff/pending` with their cause.

| row | limit | result | corner | source | status |
|---|---|---|---|---|---|
| `rw_checker`: checkerboard and inverse, all rows, 100 MHz | at least 512 bits | 512 at each corner | tt ss ff sf fs | extracted row | met |
| `rw_unique`: a unique word an address and its inverse | at least 512 bits | 512 | tt | extracted row | met |
| `rw_cases` (own row): repeats, write then read, read-idle-read, write ordering, rows one address bit apart | at least 240 bits | 240 | tt | extracted row | met |
| `macro_sl_idle` (own row): idle rows' source lines from VSSH at the end of each cycle | at most 20 mV | 0.5615 | tt | extracted row | met |
| `decode_wrong_wl` (own row): word lines opened wrongly or not at all | 0 | 0 at each corner | tt ss ff sf fs | schematic, drawn wiring | met |
| `decode_overlap` (own row): longest time two word lines are above 0.2 V | 0 ns | 0 at each corner | tt ss ff sf fs | schematic, drawn wiring | met |
| `decode_sel_fall` (own row): CLK rise to the old row's SEL low | at most 2 ns | 0.8993 to 1.942 | worst ss | schematic, drawn wiring | met |
| `decode_sel_rise` (own row): CLK rise to the new row's SEL at half VDD | at most 0.8 ns | 2.774 | ss | schematic, drawn wiring | missed, open |
| `decode_vdds_on` (own row): SEL to VDDS at 90 % | at most 0.3 ns | -0.5312 | ss | schematic, drawn wiring | met |
| `decode_vsss_on` (own row): SEL to VSSS at 10 % | at most 0.3 ns | 0.6591 | ss | schematic, drawn wiring | missed, open |
| `leak_ratio`: idle row, source lines tied to VSS over RRDSV | at least 8 | 8.114 | tt | extracted row | met |
| `leak_ratio_stretch` | at least 20 (stretch) | 8.114 | tt | extracted row | missed (stretch) |
| `leak_per_bit`: idle current from VDD a bit | at most 200 pA | 168.2 | ff | extracted row | met |
| `idle_swon_ratio` (own row): the same ratio while another row is accessed | at least 8 | 8.074 | tt | extracted row | met |
| `idle_ratio_settled` (own row): ratio of a row idle since the start | at least 8 | 8.116 | tt | extracted row | met |
| `idle_per_bit_settled` (own row): its current a bit | at most 200 pA | 168.2 | ff | extracted row | met |
| `idle_vdds_1us` (own row): VDDS 1 us after deselection | at most 0.55 V | 0.5 at each corner | tt ff | extracted row | met |
| `idle_vsss_1us` (own row): VSSS 1 us after deselection | at least 0.45 V | 0.5 at each corner | tt ff | extracted row | met |
| `read_split`: word line to 100 mV split, signed by the stored bit | at most 3 ns | 0.1651 to 0.4243 | worst ss | extracted row | met |
| `sl_rise`: source-line rise above VSS while WL is high | at most 30 mV | 27.24 | ss | extracted row | met |
| `read_penalty`: split time against a grounded source line | at most 10 % (stretch) | 3.585 to 6.156 | worst fs | extracted row | met |
| `read_q_correct` (own row): Q bits of the read row 4.5 ns after the edge | 16 | 8 to 16 | worst ss | extracted row | missed at ss, open |
| `disturb_flipped` (own row): cells of the selected row flipped, 20 mismatch samples | 0 | 0 at each corner | ss sf fs | extracted row | met |
| `disturb_min_diff` (own row): least stored-node difference, 20 samples | at least 540 mV | 578.9 to 579.5 | worst ss | extracted row | met |
| `disturb_sl_peak` (own row): SL above VSSH at select | at most 50 mV | 2.779 to 27.09 | worst sf | extracted row | met |
| `disturb_sl_under` (own row): SL below VSS at deselection | at most 50 mV | 4.704 to 14.46 | worst ss | extracted row | met |
| `disturb_sl_return` (own row): deselection to SL within 10 mV of VSSH | at most 10 ns | 9.447 to 10.83 | worst sf | extracted row | missed at sf, open |
| `disturb_hd_return` (own row): deselection to HD high | at most 10 ns | 2.267 to 6.598 | worst ss | extracted row | met |
| `disturb_written` (own row): cells of the other row that took the inverse word | 16 | 16 at each corner | tt ss ff sf fs | extracted row | met |
| `sa_offset`: offset sigma, 40 mismatch samples | at most 12 mV | 6.835 to 10.21 | worst ff | schematic | met |
| `hold_snm`: mean minus 3 sigma at 1.08 V, 40 samples | at least 60 mV | 198.6 to 264.4 | worst sf | schematic | met |
| `power`: alternating reads and writes, 100 MHz | at most 320 uW | 679.5 | tt | extracted row | missed, open |
| `power_bits` (own row): reads of the power bench | at least 128 bits | 128 | tt | extracted row | met |
| `standby_bits` (own row): Q bits read before and after standby, and Q held through it | at least 64 bits | 64 at each corner | tt ff | extracted row | met |
| `standby_stretch`: whole-macro standby current a bit, settled | at most 10 pA (stretch) | 135.7 | tt | extracted row | missed (stretch) |
| `model_leak`: the model's idle row against the transistors' | at most 25 % | 1.398 | tt | model, extracted row | met |
| `seq_bench`: failures of the sequencer's self-checking bench | 0 | 0 | tt | logic | met |
| `seq_reset`: outputs still unknown after reset | 0 | 0 | tt | logic | met |
| `seq_slack_slow`: worst slack at the slow corner, 5 % derate | at least 0 ns | 0.1151 | tt | logic, routed | met |
| `seq_slack_fast`: worst slack at the fast corner, 5 % derate | at least 0 ns | 0.113 | tt | logic, routed | met |
| `seq_route`: violations after detailed routing | 0 | 0 | tt | logic, routed | met |


In the same run every planted fault of `signoff/pawretain.toml` was applied in a copy and caught
(405 s in all): SAE gated with CLK's low phase and precharge before the word line closes by
`seq_bench` (7562 and 320 failures), SEL's decode input on its own bit's complement line by
`disturb_hd_return` (no value at any corner, because SEL never rises), the cell pull-ups at
0.13 um by `leak_per_bit` (622.8 pA at ff), the source-line capacitor tied to VSS by
`disturb_sl_peak` (58.8 to 90.0 mV) and the pull-down sources on VSS by `leak_ratio` (0.98 at tt).

Earlier runs, each named by its commit. The whole-macro benches were run again after the array's VSSH port was moved to the front of
its instance line, where ngspice connects it (note "VSSH left unconnected on the array's instance
line"). Each was run on its own at its corners from a clean work tree of e314685 (11328eb for
`macro_sl`, 302457f for `power`) with `signoff sim signoff/sim/sim.toml BENCH --corner CORNER`,
eight runs at a time on 8 cores (extracted row, schematic periphery):

| row | result | corner |
|---|---|---|
| `macro_sl_idle` (own row): idle rows' source lines from VSSH at the end of each cycle | 0.52 mV against at most 20 mV (largest kick 32.4 mV), 32 of 32 bits read | tt |
| `rw_checker` | 512 at each corner | tt ss ff sf fs |
| `rw_unique`, `rw_cases` | 512, 240 | tt |
| `power`, `power_bits` (302457f, 1 ns maximum step) | 679.5 uW (open), 128 bits | tt |
| `standby` 10 us after one CE-low edge and settled, `standby_bits` | 34.5 and 34.7 nA at tt, 2069 nA at ff, 64 bits at each | tt ff |
| `standby_stretch` | 135.7 pA a bit | tt |

`rw_checker`, `rw_unique` and `rw_cases` take Q 0.5 ns before the CLK rise after the one that ends a read,
because the datasheet's interface holds Q from t_CQ after that rise until the next read. The
datasheet's clock-to-Q, energy and standby figures come from the same runs.

The other figures of the current design come from a clean-clone `.ci/run` of ab42907, which held
each row's own select rails with idle clamps, the predecoded address, SAE and precharge waiting
for a replica word line, the rebuilt `slctl`, MN1 at 28 um and the redrawn row. Its figures were
seen before that session ended (extracted row, schematic periphery). Its model bench still read
the previous `idle` deck and its pull-down fault the previous cell drawing, both fixed in 80924d8,
and its whole verdict was not seen. Its idle rows' VSSH was not connected in the whole-macro
benches, which none of the rows below comes from.

| row | result | corner |
|---|---|---|
| `leak_ratio`, 9 to 10 us after an access | 8.11 (settled 8.12) | tt |
| `leak_per_bit`, 9 to 10 us after an access | 168.2 pA (settled 168.2) | ff |
| `idle_swon_ratio`, while another row is accessed | 8.07 | tt |
| `decode` at ss | wrong_wl 0, overlap 0, old row's SEL low 1.88 ns, CLK rise to SEL 2.78 ns (open) | ss |
| `sa_offset`, standard deviation of the 40 samples' offsets | 6.75 to 10.08 mV | worst ff |
| `read_q_correct` | 16 at ff and sf, 8 at ss (open) | |
| `read_split`, `sl_rise` | 0.43 ns and 26.6 mV at ss, 0.17 ns and 43.5 mV at ff | |
| `read` precharge off to WL at 10 %, WL at 10 % to precharge on | 0.14 and 1.43 ns at ss | ss |
| `read` high bitline's droop, neighbours reading opposite data | 83 to 102 mV | ss ff sf |
| `disturb_flipped`, `disturb_min_diff`, 20 samples | 0, 578.9 mV | ss sf fs |
| `disturb_sl_return` | 9.34 to 12.69 ns at ss, 10.82 to 11.27 ns at sf (open) | |
| SEL to MKOK (`disturb.select_ns`) | 3.22 to 3.33 ns at ss (open) | ss |

Separate runs made before the last change to `slctl`: `decode` met at tt, ss and ff with CLK
rise to SEL 2.77 ns at ss (open), and `seq_flow` slack 0.115 and 0.113 ns (4883fd3).

Every figure in the next table is from one run of `.ci/run` on a clean clone of commit 4d79992 with an empty
HOME, whose `make check` ran `signoff run` on `signoff/pawretain.toml` and then on
`signoff/row.toml` with `-j 8`, unless the row says otherwise. The macro's configuration ended
SIGNOFF OPEN, because the three rows marked open below are listed in `signoff/pending`, and the
row's configuration ended SIGNOFF PASS. Every bench that holds the row simulates the drawn row's
extraction with the schematic periphery ("extracted row" below). `decode` holds no row and loads
each decoder with a schematic row control and the drawn row's extracted wiring on WL, SEL, MKOK,
MK and HD ("schematic, drawn wiring"). `sa_offset` and `hold_snm` run on the schematic. The
model's figure compares it with the extracted row, and the sequencer's bench and flow judge the
logic. The limits are the specification's, and "own row" marks a row that the project added to
its configuration.

| row | limit | result | corner | source | status |
|---|---|---|---|---|---|
| `rw_checker`: checkerboard and inverse, all rows, 100 MHz | at least 512 bits | 512 at each corner | tt ss ff sf fs | extracted row | met |
| `rw_unique`: a unique word an address and its inverse | at least 512 bits | 512 | tt | extracted row | met |
| `rw_cases` (own row): repeats, write then read, read-idle-read, write ordering, rows one address bit apart | at least 240 bits | 240 | tt | extracted row | met |
| `decode_wrong_wl` (own row): word lines opened wrongly or not at all | 0 | 0 at each corner | tt ss ff sf fs | schematic, drawn wiring | met |
| `decode_overlap` (own row): longest time two word lines are above 0.2 V | 0 ns | 0 at each corner | tt ss ff sf fs | schematic, drawn wiring | met |
| `decode_sel_fall` (own row): CLK rise to the old row's SEL low | at most 2 ns | 0.80 to 1.84 ns | worst ss | schematic, drawn wiring | met |
| `leak_ratio`: idle row, source lines tied to VSS over RRDSV | at least 8 | 8.08 | tt | extracted row | met |
| `leak_ratio_stretch` | at least 20 (stretch) | 8.08 | tt | extracted row | missed |
| `leak_per_bit`: idle current from VDD a bit | at most 200 pA | 173.5 pA | ff | extracted row | met |
| `idle_swon_ratio` (own row): the same ratio while another row is accessed | at least 8 | 1.12 | tt | extracted row | missed, open |
| `read_split`: word line to 100 mV split, signed by the stored bit | at most 3 ns | 0.21 to 0.64 ns | worst ss | extracted row | met |
| `sl_rise`: source-line rise above VSS while WL is high | at most 30 mV | 22.6 mV | ss | extracted row | met |
| `read_penalty`: split time against a grounded source line | at most 10 % (stretch) | 3.6 to 5.1 % | worst fs | extracted row | met |
| `read_q_correct` (own row): Q bits of the read row | 16 | 16 at each corner | tt ss ff sf fs | extracted row | met |
| `disturb_flipped` (own row): cells of the selected row flipped, 20 mismatch samples | 0 | 0 | ss sf fs | extracted row | met |
| `disturb_min_diff` (own row): least stored-node difference, 20 samples | at least 540 mV | 579.2 mV | worst ss | extracted row | met |
| `disturb_sl_peak` (own row): SL above VSSH at select | at most 50 mV | 1.72 to 6.61 mV | worst tt | extracted row | met |
| `disturb_sl_under` (own row): SL below VSS at deselection | at most 50 mV | 3.60 to 7.65 mV | worst sf | extracted row | met |
| `disturb_sl_return` (own row): deselection to SL within 10 mV of VSSH | at most 10 ns | 4.70 to 15.00 ns | worst ss | extracted row | missed at ss, open |
| `disturb_hd_return` (own row): deselection to HD high | at most 10 ns | 3.32 to 9.88 ns | worst ss | extracted row | met |
| `disturb_written` (own row): cells of the other row that took the inverse word | 16 | 16 at each corner | tt ss ff sf fs | extracted row | met |
| `sa_offset`: offset sigma, 40 mismatch samples | at most 12 mV | 6.73 to 9.48 mV | worst ff | schematic | met |
| `hold_snm`: mean minus 3 sigma at 1.08 V, 40 samples | at least 60 mV | 198.6 to 264.4 mV | worst sf | schematic | met |
| `power`: alternating reads and writes, 100 MHz | at most 320 uW | 652.6 uW | tt | extracted row | missed, open |
| `power_bits` (own row): reads of the power bench | at least 128 bits | 128 | tt | extracted row | met |
| `row_leak_ratio` (`signoff/row.toml`): the drawn row alone in idle | at least 8 | 8.33 | tt | extracted row | met |
| row DRC, LVS (`signoff/row.toml`) | zero errors, a match | 0 DRC errors, 137 devices and 45 ports match | | drawn | met |
| `standby_bits` (own row): Q bits read before and after standby, and Q held through it | at least 64 bits | 64 | tt ff | extracted row | met |
| `standby_stretch`: whole-macro standby current a bit, settled | at most 10 pA (stretch) | 135.4 pA | tt | extracted row | missed |
| `model_leak`: the model's idle row against the transistors' | at most 25 % | 1.40 % | tt | model, extracted row | met |
| `seq_bench`: failures of the sequencer's self-checking bench | 0 | 0 | | logic | met |
| `seq_reset`: outputs still unknown after reset | 0 | 0 | | logic | met |
| `seq_slack_slow`: worst slack at the slow corner, 5 % derate | at least 0 ns | 0.154 ns | slow | logic, routed | met |
| `seq_slack_fast`: worst slack at the fast corner, 5 % derate | at least 0 ns | 0.120 ns | fast | logic, routed | met |
| `seq_route`: violations after detailed routing | 0 | 0 | | logic, routed | met |

`read` also prints the MN1 and MN2 overlap on deselection, 0.82 to 2.03 ns with both gates above
0.3 V (worst ss), and the VSSH charge of one access, up to HD's return, 134 to 170 fC. The power
breakdown at tt is in `doc/power.rst`. Each planted fault was applied in a copy and caught in the
same run:

| fault | configuration | caught by | figure |
|---|---|---|---|
| cell pull-down sources on VSS (circuit and layout) | `signoff/pawretain.toml` | `leak_ratio` | 0.97 at tt |
| cell pull-ups at 0.13 um (circuit and layout; moves the model's row figure) | `signoff/pawretain.toml` | `leak_per_bit` | 628.1 pA at ff |
| source-line capacitor tied to VSS (circuit) | `signoff/pawretain.toml` | `disturb_sl_peak` | 66.2 to 101.7 mV |
| SEL's decode input on its own bit's complement line (circuit) | `signoff/pawretain.toml` | `disturb_hd_return` | no value at any corner, because SEL never rises and `disturb` finds no select edge (`signoff sim` on a patched copy of 0083d18); `decode` at tt counted 54 wrong word lines with it |
| SAE gated with the low phase of CLK (logic) | `signoff/pawretain.toml` | `seq_bench` | 11514 failures |
| one group's source-line strap across its driver (layout) | `signoff/row.toml` | LVS | SL0 shorted to SL1, SL2 and SL3 |

### Idle leakage at ff, 1.32 V, 85 C

`idle.pa_per_bit` was 173.5 pA in the clean-clone run of 4d79992 (extracted row). By device, a bit:

| part | pA | source |
|---|---|---|
| cell pull-down off (VDS 0.82 V, VSB 0.5 V) | 67.3 | single cell, schematic |
| cell pull-up off (VDS 0.82 V) | 27.3 | single cell, schematic |
| cell pull-up on, gate tunnelling | 11.8 | single cell, schematic |
| cell pull-down on, gate tunnelling | 2.3 | single cell, schematic |
| cell pass-gate overlap tunnelling | 1.7 | single cell, schematic |
| bitline current through the precharge devices | 2.4 | `idle`, run of 4d79992 |
| `slctl` | 26.5 | `idle`, run of 4d79992 |
| `rowdrv` | 2.4 | `idle`, run of 4d79992 |
| `slsw`, whole, counted against one row | 33.1 | `idle`, run of 4d79992 |

The split of the cell current by device comes from a single schematic cell held at the same idle
voltages at ff in ngspice, made for the first circuit, whose cell is unchanged. It adds up to
110.6 pA a cell, against 109.2 pA a cell that `idle` measured on the extracted row in that run.

### Sequencer flow

`bash flow/seq_flow.sh` takes the sequencer from `rtl/pawretain_seq.sv` through the stock
OpenROAD flow of the kit's ihp-sg13g2 platform to a routed layout, on two cores with a fixed
seed. The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners. The script then times the routed layout at each corner in an OpenROAD session of its
own, with the wires extracted at the kit's maximum RC for slow and minimum RC for fast and a 5 %
derate on every delay. It prints `slack_slow_ns`, `slack_fast_ns` and `route_violations`, which
the `seq_flow` bench of `signoff/pawretain.toml` holds to the rows `seq_slack_slow`,
`seq_slack_fast` and `seq_route`. Run by hand, it works in `build/flow/orfs`. When any step
fails, it exits non-zero and prints no figure.

`flow/constraint.sdc` clocks CLK at 100 MHz from the macro's pin, drives every input from a kit
buffer and loads every output with the gates and wire that it reaches in the macro. A control
output must reach its pin within 2 ns of the CLK edge that moves it. The only timing exception is
the inferred clock-gating check on `data_open_gate`, because its change at the CLK rise is the
intended opening of the write-data latches. A latch that borrows counts with its margin to the
closing edge, not with the zero slack that the timer gives it.

In the clean-clone run of 4d79992, the worst path at slow was the `wr` register to WREN within its 2 ns, and at
fast the hold of D8 into its data register. The figures are in the results table, with logic as
their source: the synthesised standard cells as placed and routed, with their extracted wires.

The run took 48 s of wall time, 45 s of it to the routed layout, and 1.0 core-minute of CPU.
The bench's `minutes` is 5, which leaves room for a machine shared with the other benches.

### Model

`model/` is a Python model of an idle row's leakage, of the bitline's development in a read and
of the sense amplifier's offset, and from these it gives the read and retention failure rates of
a bit and of the macro. `model/bench.py` is the command bench `model`. It takes no typed-in
device figure: at the corner it runs each block below through the corner's header and the
bench's netlist, fits the model to those runs and compares the model's idle row with the same
row on transistors. The row `model_leak` holds that comparison at tt within the specification's
25 %.

| part | equations | fitted from |
|---|---|---|
| idle-row leakage | subthreshold current with DIBL and body effect for the pull-down, pull-up and pass gate, and gate tunnelling as a power of the oxide voltage for channels and overlaps, summed over a checkerboard row. Currents follow an Arrhenius line between fits | operating points of cell 0's six devices of the extracted row at 0, 25 and 85 C |
| transistor reference | | the `idle` bench's one-row circuit, VDDA and bitline current averaged from 1 to 1.2 us |
| bitline development | dQ = I(V) dt from VDD until SAE, 4.5 ns after the word line (at its 0.5 ns budget after the CLK fall) | cell 0's pass gate and pull-down swept in DC against the bitline voltage, and the charge drawn when one bitline of column 0 is ramped with its 16 extracted rows, `colpre` and `sa`, while its pair floats and the pair's strongest neighbour ramps too |
| offset | normal, with the mean and sigma of 12 samples | the `sa_offset` deck, 12 mismatch seeds |
| retention | each butterfly lobe normal on its own, because the hold SNM is the smaller lobe and spreads less than either | the `hold_snm` deck on cell 0's extracted devices at the corner's supply, 12 mismatch seeds |

A bit fails a read when its amplifier's offset outweighs the split for either stored value, and
the macro fails when any of its 16 amplifiers does. A cell fails retention when either lobe
closes, and the macro when any of its 256 cells does. The rates are printed as their base-10
logarithm, because they lie far below what a float holds.

The figures below come from the model bench of the clean-clone run of 4d79992 at tt. Alone on two workers it
takes 71 s, 2.3 core-minutes. "Extracted" is the drawn row's extraction with the
schematic periphery.

| figure | value | source |
|---|---|---|
| idle row, cells and bitlines, VSSH 0.5 V | 47.44 pA (model), 48.12 pA (transistors) | model, extracted row |
| idle row with its source line at VSS, over the same at VSSH | 10.94 at 25 C, 11.51 at 85 C | model |
| read current of cell 0 from a full bitline | 53.9 uA | extracted devices |
| charge of the driven bitline over VDD | 33.9 fF | extracted row |
| split at SAE | 640 mV, the complement at 640 mV and the read bitline at VSS | model |
| offset mean and sigma, 12 samples | -3.42 mV, 7.56 mV | schematic |
| hold SNM mean and sigma at 1.2 V, 12 samples | 299.1 mV, 3.73 mV | extracted devices |
| lobes, mean and sigma | 306.7 and 6.8 mV, 303.1 and 7.1 mV | extracted devices |
| read failure, log10, a bit and the macro | -1541, -1540 | model |
| retention failure, log10, a bit and the macro | -399, -397 | model |

The model's row by path at tt, VSSH 0.5 V, in pA: pull-down off 7.54, pull-up off 2.48, pull-down
gate 2.32, pull-up gate 29.11, pass gate on the low side 2.00, pass-gate overlaps on the high
side 3.99. Note that the model's ratio counts the cells and bitlines only, while `idle.ratio`
(8.08) also counts `slctl`, `rowdrv` and the select rails.

The split is far from a full swing, because the word line stays open until SAE and the
complement bitline follows its neighbour. In the drawn row of 4d79992 the bitlines of two mirrored cells
ran side by side (BLB0 beside BLB1, BL1 beside BL2) with 1.72 fF a row between them, 27.6 fF
along the column, against 0.09 fF between a cell's own BL and BLB. When the next column reads
the side beside it, the floating line drops by nearly half of the swing. A copy of the `read`
bench's deck at tt, run for its waveforms (the schematic periphery, extracted row), gave 0.2 mV on BL0 and 676.6 mV on BLB0
at SAE, so the split on transistors is 676 mV against the model's 640 mV. The margin against the
offset stays above 80 sigma, but a short word-line pulse will see the same loss of split.

The pull-up length fault of `signoff/pawretain.toml` gives the cell pull-ups the pull-downs'
0.13 um. In the clean-clone run of 4d79992 it raised `leak_per_bit` to 628.1 pA at ff, so it was caught. In a copy
with the fault, the model bench at tt (`signoff sim signoff/pawretain.toml model`, run on
6e4a2fb) gave 37.89 pA against the transistors' 37.49 pA (error 1.05 %), so the model's row
figure follows the transistors' drop from 48.12 pA, because the short pull-up that is on tunnels
far less at tt.

`python3 model/plots.py RUN/model_parameters.json` draws the two plots below from the parameter
file that a run at tt leaves in its folder.

![Idle-row current against VSSH](doc/model-leakage.png)

![Leakage ratio against temperature](doc/model-ratio.png)

## Commands

```
make sim      # four writes and reads of the whole macro at typical, word by word (demo)
make layout   # the drawn row into build/gds/row.gds, and its netlist for LVS
make rules    # LU.b and the wide-metal spacing measured on the built row
make check    # what CI runs: signoff run on each configuration in signoff/
make crossings  # each block's shortest bench at the crossing corners, outside CI (doc/crossings.rst)
make timing   # setup, hold and clock-to-Q at ss, tt and ff, outside CI (doc/datasheet.rst)
make energy   # read and write energy an access and MK's charge at tt, outside CI
```

`make all` synthesises the sequencer with Yosys and writes its SPICE netlist, the array and top
netlists and the generated benches. `make test` runs the unit tests of the project's own
generators and measurements, and `make tables` reruns the device sweeps. CI (`.ci/run`) installs
what it uses, builds everything from source, checks that the generated files equal the committed
ones, runs the unit tests, measures the rules on the drawn row and then `make check`.

`layout/row.py` draws the row under the kit's logic rules from the sizes in `ip/`, with gdstk:
16 cells mirrored in pairs at a 2.9 um pitch, each `sldrv` after its group of four, `slctl` at
the row end. The row is 135.66 x 16.58 um (`make layout`) and its extraction carries 401.9 fF of wiring, 28.0 fF of
it on WL, 51.3 fF on MK and 41.6 fF on HD. A bitline couples 0.115 fF a row to another column's
bitline, against 2.51 to 2.63 fF in all. The note "Drawn row" in `doc/` gives the row's
dimensions and loads against the previous drawing. `signoff/row.toml` holds its DRC, LVS, extraction and
`row_idle`. LVS compares the layout with `build/lvs/row.sp`, the row's netlist less its estimated
wire loads, which `scripts/gen_lvs_netlist.py` writes. `layout/rules.py` measures LU.b and the
wide-line spacing, because the specification asks for a measurement of the project's own.

![The drawn row](doc/row-layout.png)

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints.

## Run times

The clean-clone `.ci/run` of 00980cd (empty HOME, `-j 8` on an 8-core 2.0 GHz machine, one
ngspice thread a run) took 107.7 minutes: the sign-off of `signoff/pawretain.toml` 98.7
minutes, its faults 6.8, and the benches 780 core-minutes, taken from the run folders' file
times. That is inside CI's 120-minute stop but over the 100-minute budget and the aim of 60, and
it is listed as open (`ci_time`).

| bench | one run | runs | core-minutes | `minutes` |
|---|---|---|---|---|
| `rw_checker` (675 ns of the whole macro) | 57.5 to 61.4 min | 5 | 299.5 | 120 |
| `decode` (725 ns of the sequencer less its write path and 16 decoders) | 18.0 to 19.4 min | 5 | 93.9 | 60 |
| `read` (80 ns, two copies of the array) | 13.7 to 24.8 min | 5 | 92.2 | 60 |
| `disturb` (40 ns, 5 corners and 60 mismatch samples) | 1.1 to 1.5 min | 65 | 88.3 | 5 |
| `rw_unique` (675 ns) | 62.3 min | 1 | 62.3 | 120 |
| `sa_offset` (200 runs) | 7 to 15 s | 200 | 35.3 | 10 |
| `power` (285 ns, from the operating point) | 34.1 min | 1 | 34.1 | 60 |
| `rw_cases` (355 ns) | 28.8 min | 1 | 28.8 | 60 |
| `idle` (10.2 us) | 9.8 to 10.2 min | 2 | 19.9 | 20 |
| `standby` (200 us, CE low, clock stopped) | 8.6 to 9.1 min | 2 | 17.7 | 30 |
| `macro_sl` (95 ns) | 6.3 min | 1 | 6.3 | 30 |
| `hold_snm` (200 runs) | 0 to 1 s | 200 | 1.8 | 5 |

The times below are of earlier runs, each named by its commit.

Times of the clean-clone run of 4d79992, with `-j 8` on 8 cores and one ngspice thread a run, taken from the run
folders' file times. The whole `.ci/run` took 65 min and about 400 core-minutes of CPU. The
faults took the last 13 minutes, most of it the decoder fault's `decode` run alone. That meets
CI's 100-minute budget on 8 cores but not the aim of 60 minutes and 200 core-minutes, and a
2-core machine would overrun CI's 120-minute stop. It is listed as open, with the attempts in the
note "Run time of the whole-macro benches".

| bench | one run | runs | core-minutes | `minutes` |
|---|---|---|---|---|
| `rw_unique` (965 ns of the whole macro) | 43.9 min | 1 | 43.9 | 150 |
| `rw_checker` (675 ns) | 29.0 to 31.9 min | 5 | 152.2 | 120 |
| `decode` (725 ns of the sequencer and 16 decoders) | 14.0 to 15.5 min | 5, and 1 for its fault | 73.6, and 12.6 | 60 |
| `power` (285 ns) | 14.2 min | 1 | 14.2 | 60 |
| `read` | 5.0 to 5.8 min | 5 | 26.6 | 60 |
| `standby` (200 us of the whole macro, CE low and the clock stopped) | 5.1 to 6.2 min | 2 | 11.3 | 30 |
| `disturb` | 0.50 to 0.72 min | 5, 60 mismatch samples, and 5 for its fault | 43.9 | 5 |
| `idle` | 0.6 to 1.2 min | 2, and 2 for its faults | 3.5 | 20 |
| `sa_offset` | 4 to 9 s | 200 | 19.9 | 10 |
| `hold_snm` | under 1 s | 200 | 1.5 | 5 |
| `model` (its own block runs on two workers) | 1.6 min | 1 | 3.2 | 10 |
| `seq_flow` (synthesis to routed layout on two cores) | 1.2 min | 1 | 2.5 | 5 |
| `seq_bench` (Icarus), and 1 for its fault | 2 s | 2 | 0.1 | 2 |
| `signoff/row.toml` (DRC, LVS, extraction, `row_idle`) | about 1 min | 1 | about 2 | 10 |
| `macro_sl` (95 ns of the whole macro, timed on 11328eb) | 9.9 min | 1 | 9.9 | 30 |

The table is of 4d79992's design. On e314685, with each row's own select rails, the predecoded
address and the wired VSSH, the whole-macro runs of the README's results, eight or nine at a time
on 8 cores, took longer: `rw_checker` 59 to 66 minutes a corner, `rw_unique` 88 minutes,
`standby` 10 to 13 minutes and `macro_sl` 10 minutes, about 8 of them in the operating point.
`power`, `energy_read` and `energy_write` took 30, 29 and 33 minutes with a 1 ns maximum step,
three at a time. In the clean-clone `.ci/run` of 0083d18 on the same machine, sign-off began 2 minutes in,
`decode` at tt, ff, sf and fs only began 90 minutes in, behind the `disturb` samples, and the
benches ended about 121 minutes in, before the faults, so that run overran CI's 120-minute stop.
Four of the five `read` runs and the `power` run reached their 30-minute time-out there, so
`read`, `power` and `decode` now have 60 minutes, `rw_checker` and `rw_unique` 120, `rw_cases` 60
and `idle`, which took 7 minutes, 20.
To shorten the tail, the decoder fault is judged by `disturb` (about a minute a corner) instead of
`decode` at tt, and the configuration lists the rows of `decode`, `standby` and `macro_sl` before
the many short `disturb` samples, because signoff starts the runs in the order of the rows.

CI on that configuration still overran its 120-minute stop, so the benches were shortened (the
note "Run time of the whole-macro benches", attempts 4 and 5): the whole-macro benches but
`power`, and `read`, start from the stored states (`uic`) instead of an operating point held by
`.ic`, which cost 203 s of a 282 s whole-macro run and over 12 minutes in `read`; `decode`
simulates the sequencer less its write-data path; and `rw_unique`'s cases run as `rw_cases`.
With eight to ten runs at a time on 8 cores, `signoff sim` then took 47.5 minutes for
`rw_checker` at ss, 50.4 for `rw_unique`, 24.5 for `rw_cases`, 15.0 for `decode` at ss, 27.5
for `read` at tt, 9.7 for `standby` and 4.9 for `macro_sl`.

Outside CI, `make timing` takes about 15 core-minutes a corner for setup and 24 for hold (timed
on 4d79992) and 11 to 14 for the demo (e314685), on three cores, and `make energy` about 62
core-minutes on three cores (302457f).

The whole-macro benches and `decode` use KLU, reltol 1e-3 and a 2 ns maximum step (`decode`,
`power`, `energy_read` and `energy_write` 1 ns), and save only
the outputs that they strobe. `read` takes the same reltol, with which its split comes 1.4 % earlier and
the source line's rise 0.5 mV higher than at 1e-4. The note "Run time of the whole-macro benches" in `doc/` gives each
setting that was tried, and the runs that stopped with 'timestep too small'.

## Open items

`signoff/pending` lists every row that is not met yet with its best figure, and the open design
items. Every part of the specification is built: the circuits, the drawn row, the model, the
sequencer's bench, reset test and flow, the planted faults and the datasheet
(`doc/datasheet.rst`). Every bench that holds the row simulates its extraction, and `slctl` is
resized for the extracted loads, but at ss the select timing and the source line's return after
deselection still miss (`doc/failure-extracted-row-timing.rst`). At ss the `read` bench also
counts half of a changing word as wrong, because it takes Q 4.5 ns after the edge, before t_CQ
(4.56 ns), while `rw_checker` takes Q as the datasheet's interface allows and reads every bit.
The self-timed word line of
`doc/power.rst` (attempts 2 and 3, 448.0 uW) is set aside, because whole-macro runs with it
stopped at ss with 'timestep too small', and with it the fix for precharge meeting an open word
line. Those stops, and the ones met with a looser reltol, come from ngspice retrying a failed
time point from a NaN iterate (`doc/failure-timestep-nan-retry.rst`), not from the circuit.

The crossing runs (`doc/crossings.rst`) are listed with their misses in `signoff/pending`. The
design failures met so far are described in `doc/`, and `doc/design_review.rst` keeps the findings
of the design review with the test or run that covers each.
