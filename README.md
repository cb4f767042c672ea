# pawretain-sram

pawretain-sram is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2 at 1.2 V
(1.08 to 1.32 V, 0 to 85 C) for an always-on sensor hub. Every idle row keeps the sources of its
cells on VSSH = 0.5 V, and only the accessed row's source line is pulled to VSS. This row-by-row
source-line voltage control (RRDSV) cuts the idle current of a row by more than eight times. The
source-line pull-down MN1 is a thick-oxide sg13_hv nMOS, whose threshold replaces the negative
gate rail of the published scheme, and MN2, an sg13_lv nMOS from VSSH, holds the line while the
row is idle. VSSH and the clock come from outside the macro.

The circuits are hand-written SPICE on the kit's transistors, sized from the device tables in
`tables/`. A replica cell on a replica bitline ends each word-line pulse, so a read swings its
bitlines only part way and no word line is open when precharge returns. The sequencer is SystemVerilog synthesised into the kit's standard cells and simulated
as transistors with the rest of the macro.

## Block diagram

```
 CLK RST_N CE WE A[3:0] D[15:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+ AT/AC[3:0]          +-----------+ WL, SEL  +------------------------------+
 | seq: registers, phases,    |-------------------->| rowdrv x16|--------->| row x16                      |
 | read-pending, clock gating | WLEN +---------+ WLP| NAND4 and |<---------|  16 bitcell, 4 sldrv, slctl |
 +---+------------------+-----+----->| replica |--->| word drv  |   MKOK   +--+-------------+-------------+
     | SWON             |            +---------+ KILL_N ------->+           | SL0..3      | BL/BLB[15:0]
     v                  v PRE_N WREN DW SAE                                 |             |
 +--------+   VDDS  +----------------------+  BL/BLB                        |             |
 | slsw   |-------->| colpre x16: precharge|<-------------------------------+-------------+
 | hv hdr |   VSSS  | equaliser, write drv |          +--------------------------+
 | hv ftr |-------->| (rows, rowdrv too)   |--------->| sa x16: StrongARM, latch |---> Q[15:0]
 +--------+         +----------------------+          +--------------------------+
```

| block | file | contents |
|---|---|---|
| `bitcell` | `ip/bitcell.sp` | 6T cell of sg13_lv devices, pull-down sources on the row's source line |
| `sldrv` | `ip/sldrv.sp` | MN1 (sg13_hv_nmos, SL to VSS), MN2 (sg13_lv_nmos, VSSH to SL) and a MIM capacitor from HD to SL, one per four cells |
| `slctl` | `ip/slctl.sp` | break-before-make control of MK and HD, MKOK sensed at the far end of MK |
| `row` | `ip/row.sp` | 16 cells, 4 `sldrv`, 1 `slctl` |
| `rowdrv` | `ip/rowdrv.sp` | static NAND4 decode with SEL pulled down from the complement lines, WL = WLP and SEL and MKOK, kill device |
| `replica` | `ip/replica.sp` | word-line pulse: a replica cell on a replica bitline, WLP gated off and KILL_N driven at its trip |
| `slsw` | `ip/slsw.sp` | shared hv header (VDDS) and hv footer (VSSS) for the select chains |
| `colpre` | `ip/colpre.sp` | precharge while PRE_N is low, or DONE is high and WREN is low; equaliser, write drivers |
| `sa` | `ip/sa.sp` | StrongARM latch, DONE once resolved, output latch and Q buffer |
| `seq` | `rtl/pawretain_seq.sv`, generated `ip/seq.sp` | input registers, phases, read-pending register |
| `array`, `pawretain_sram` | generated `ip/array.sp`, `ip/pawretain_sram.sp` | 16 rows; the whole macro |
| drawn row | `layout/row.py`, GDS built into `build/gds/row.gds` | the row under the kit's logic rules, 132.0 x 24.7 um |

The macro's ports are CLK, RST_N, CE, WE, A0 to A3, D0 to D15, Q0 to Q15, VDD (periphery),
VDDA (cells), VSS and VSSH. VDD and VDDA are joined outside the macro and kept apart so that
benches can measure each.

## Results

Every figure below is from the schematic (no layout is drawn yet), at the corner given, in one
run of `.ci/run` on a clean clone of this project, whose `make check` ran
`signoff run signoff/pawretain.toml -j 8` and ended in SIGNOFF OPEN. The limits are the
specification's, and "own row" marks a row that the project added to its configuration.

| row | limit | result | corner | status |
|---|---|---|---|---|
| `rw_checker`: checkerboard and inverse, all rows, 100 MHz | at least 512 bits | 512 at each corner | tt ss ff sf fs | met |
| `rw_unique`: a unique word an address and its inverse | at least 512 bits | 512 | tt | met |
| `rw_cases` (own row): repeats, write then read, read-idle-read, write ordering | at least 176 bits | 176 | tt | met |
| `leak_ratio`: idle row, source lines tied to VSS over RRDSV | at least 8 | 8.43 | tt | met |
| `leak_ratio_stretch` | at least 20 (stretch) | 8.43 | tt | missed |
| `leak_per_bit`: idle current from VDD a bit | at most 200 pA | 166.3 pA | ff | met |
| `idle_swon_ratio` (own row): the same ratio while another row is accessed | at least 8 | 1.78 | tt | missed, open |
| `read_split`: word line to 100 mV split | at most 3 ns | 0.058 to 0.191 ns | worst ss | met |
| `sl_rise`: source-line rise in a read | at most 30 mV | 26.4 mV | ss | met |
| `read_penalty`: split time against a grounded source line | at most 10 % (stretch) | 3.6 to 4.6 % | worst fs | met |
| `sa_offset`: offset sigma, 40 mismatch samples | at most 12 mV | 4.2 to 7.7 mV | worst ff | met |
| `hold_snm`: mean minus 3 sigma at 1.08 V, 40 samples | at least 60 mV | 198.6 to 228.2 mV | worst sf | met |
| `power`: alternating reads and writes, 100 MHz | at most 320 uW | 716.7 uW | tt | missed, open |
| `power_bits` (own row): reads of the power bench | at least 128 bits | 128 | tt | met |
| `model_leak`, `seq_bench`, `seq_reset`, `seq_slack_slow`, `seq_slack_fast`, `seq_route` | | not measured | | not built yet, open |

`read` also prints the MN1 and MN2 overlap on deselection, which is 0 ps at every corner, and the
VSSH charge of one access, at most 92 fC (tt). The power breakdown at tt is: column precharge and
write drivers 331.4 uW, sequencer 167.8 uW, sense amplifiers 160.3 uW, select rails (MK, SEL and
WL pull-ups) 38.5 uW, row control 7.3 uW, decoders 4.7 uW, VSSH 4.8 uW and cells 1.9 uW.

### Idle leakage at ff, 1.32 V, 85 C

`idle.pa_per_bit` is 166.3 pA (schematic, the run above). By device, a bit:

| part | pA |
|---|---|
| cell pull-down off (VDS 0.82 V, VSB 0.5 V) | 67.3 |
| cell pull-up off (VDS 0.82 V) | 27.3 |
| cell pull-up on, gate tunnelling | 11.8 |
| cell pull-down on, gate tunnelling | 2.3 |
| cell pass-gate overlap tunnelling | 1.7 |
| bitline current through the precharge devices | 3.4 |
| `slctl` | 16.8 |
| `rowdrv` | 2.5 |
| `slsw`, whole, counted against one row | 32.9 |

The bench figures (cells, bitlines, `slctl`, `rowdrv`, `slsw`) are from `idle` in the run above.
The split of the cell current by device comes from a single cell held at the same idle voltages
at ff in ngspice, and it adds up to the cell current that `idle` measures (110.6 pA a cell).

## Commands

```
make sim      # the whole macro at typical: rw_unique through signoff
make check    # what CI runs: signoff run on each configuration in signoff/
```

`make all` synthesises the sequencer with Yosys and writes its SPICE netlist, the array and top
netlists and the generated benches. `make test` runs the unit tests of the project's own
generators and measurements, and `make tables` reruns the device sweeps. CI (`.ci/run`) installs
what it uses, builds everything from source, checks that the generated files equal the committed
ones, runs the unit tests and then `make check`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice,
Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of
open items in `signoff/pending`, which CI prints.

## Run times

Times of the run above, with `-j 8` on 8 cores, one ngspice thread a run. The whole
`.ci/run`, with its `signoff run`, took 27 min.

| bench | one run | runs | `minutes` |
|---|---|---|---|
| `rw_unique` (875 ns of the whole macro) | 26.5 min | 1 | 60 |
| `rw_checker` (675 ns) | 19.2 to 21.1 min | 5 | 60 |
| `power` (285 ns) | 8.9 min | 1 | 30 |
| `read` | 2.1 to 2.8 min | 5 | 30 |
| `idle` | 23 to 25 s | 2 | 10 |
| `sa_offset` | 5.1 s median, 8.7 s at most | 200 | 10 |
| `hold_snm` | 0.3 s median, 0.5 s at most | 200 | 5 |

The whole-macro benches use KLU, reltol 1e-3 and a 2 ns maximum step, and save only the outputs
that they strobe. With the configuration's reltol of 1e-4 the same `rw_unique` run advanced about
13 ns a minute and was stopped (about an hour in all), and with the sparse solver its operating
point did not converge. The note "Run time of
the whole-macro benches" in `doc/` gives each setting that was tried.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is
not built yet (the drawn row and its extraction, the Python model, the sequencer's bench, reset
test and flow, the project's own rule measurements, the further planted faults and the
datasheet). The design failures met so far are described in `doc/`, and
`doc/design_review.rst` keeps the findings of the design review with the test or run that covers
each.
