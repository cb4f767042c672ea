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

## Block diagram

```
 CLK RST_N CE WE A[3:0] D[15:0]
   |    |   |  |    |      |
 +-v----v---v--v----v------v--+ AT/AC[3:0] WLEN +-----------+ WL, SEL    +------------------------------+
 | seq: registers, phases,    |---------------->| rowdrv x16|----------->| row x16                      |
 | read-pending, clock gating |                 | NAND4 and |<-----------|  16 bitcell, 4 sldrv, slctl |
 +---+------------------+-----+                 | word drv  |   MKOK     +--+-------------+-------------+
     | SWON             | PRE_N WREN DW SAE     +-----------+               | SL0..3      | BL/BLB[15:0]
     v                  v                                                  |             |
 +--------+   VDDS  +----------------------+  BL/BLB                       |             |
 | slsw   |-------->| colpre x16: precharge|<------------------------------+-------------+
 | hv hdr |   VSSS  | equaliser, write drv |          +--------------------------+
 | hv ftr |-------->| (rows, rowdrv too)   |--------->| sa x16: StrongARM, latch |---> Q[15:0]
 +--------+         +----------------------+          +--------------------------+
```

| block | file | contents |
|---|---|---|
| `bitcell` | `ip/bitcell.sp` | 6T cell of sg13_lv devices, pull-down sources on the row's source line |
| `sldrv` | `ip/sldrv.sp` | MN1 (sg13_hv_nmos, SL to VSS) and MN2 (sg13_lv_nmos, VSSH to SL), one per four cells |
| `slctl` | `ip/slctl.sp` | break-before-make control of MK and HD, MKOK sensed at the far end of MK |
| `row` | `ip/row.sp` | 16 cells, 4 `sldrv`, 1 `slctl` |
| `rowdrv` | `ip/rowdrv.sp` | static NAND4 decode, WL = WLEN and SEL and MKOK |
| `slsw` | `ip/slsw.sp` | shared hv header (VDDS) and hv footer (VSSS) for the select chains |
| `colpre` | `ip/colpre.sp` | precharge while PRE_N is low or DONE is high, equaliser, write drivers |
| `sa` | `ip/sa.sp` | StrongARM latch, DONE once resolved, output latch and Q buffer |
| `seq` | `rtl/pawretain_seq.sv`, generated `ip/seq.sp` | input registers, phases, read-pending register, DW latches |
| `array`, `pawretain_sram` | generated `ip/array.sp`, `ip/pawretain_sram.sp` | 16 rows; the whole macro |

The macro's ports are CLK, RST_N, CE, WE, A0 to A3, D0 to D15, Q0 to Q15, VDD (periphery),
VDDA (cells), VSS and VSSH. VDD and VDDA are joined outside the macro and kept apart so that
benches can measure each.

## Results

Every figure below is from the schematic (no layout is drawn yet), in the run
`signoff run signoff/pawretain.toml -j 8` of the commit that carries this README, at the corner
given. The limits are the specification's.

RESULTS_TABLE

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

RUN_TIMES

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is
not built yet (the drawn row and its extraction, the Python model, the sequencer's bench, reset
test and flow, the project's own rule measurements, the further planted faults and the
datasheet). The design failures met so far are described in `doc/`, and
`doc/design_review.rst` keeps the findings of the design review with the test or run that covers
each.
