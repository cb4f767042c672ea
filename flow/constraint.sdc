# pawretain sequencer constraints

# clock
# CLK comes straight from the macro's pin at 100 MHz, in two 5 ns phases.
create_clock -name CLK -period 10.0 -waveform {0.0 5.0} [get_ports CLK]
set_propagated_clock [get_clocks CLK]

# 5 % derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive the inputs as the macro's benches do
# CLK, RST_N, CE, WE, A and D come from the macro's pins with no buffer between, so their
# transition is that of the driver outside: a sg13g2_buf_8 on CLK and a sg13g2_buf_2 on the rest.
set data_inputs [get_ports {RST_N CE WE A[*] D[*]}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs

# time the inputs
# A, D, CE and WE may settle as late as 7 ns after the CLK rise, which is 2 ns after the fall as
# in the macro's benches, and may change at the rise itself, since the macro promises no hold
# time. RST_N is released between a CLK fall and 2 ns after it, because the read-pending
# register and the write latches take it at the fall.
set_input_delay -clock CLK -max 7.0 [get_ports {CE WE A[*] D[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {CE WE A[*] D[*]}]
set_input_delay -clock CLK -clock_fall -max 2.0 [get_ports RST_N]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports RST_N]

# load the outputs
# Each load is the oxide capacitance of the gates that the output drives in the macro
# (15.4 and 17.5 fF/um2 thin, 4.65 and 4.97 fF/um2 thick, nMOS and pMOS, from the kit's oxide
# thickness), the schematic wire loads on those nets, and a wire along the array: 388 um for the
# row lines (16 rows at the drawn row's 24.24 um pitch) on Metal2 at 0.169 fF/um, 146 um for the
# column lines (the drawn row's width) on Metal3 at 0.183 fF/um. The oxide figure is above what
# the kit's Liberty gives for its own gates (2.9 fF against 3.9 fF for sg13g2_inv_1), so the
# loads lean heavy.
# each predecoded line reaches a thick-oxide NAND2 input (rowdrv) in 4 rows
set_load 0.105 [get_ports {PA[*] PB[*]}]
# each complement line reaches the thick-oxide SEL pull-down of the same 4 rows
set_load 0.092 [get_ports {NA[*] NB[*]}]
# word gates of 16 rows
set_load 0.201 [get_ports WLEN]
# precharge NOR inputs of 16 columns (colpre)
set_load 0.058 [get_ports PRE_N]
# local inverters and write stacks of 16 columns (colpre)
set_load 0.186 [get_ports WREN]
# tails and reset devices of 16 sense amplifiers (sa)
set_load 0.149 [get_ports SAE]
# one column's DW inverter and write stack (colpre)
set_load 0.033 [get_ports {DW[*]}]

# time the outputs
# A control may take at most 2 ns from the CLK edge that moves it to the macro's pin, because
# the specification gives the macro 2 ns from the CLK rise to the old row's SEL low. The
# 3 ns output delay against the opposite edge says so. The predecoded and data lines move at
# the rise; WLEN, WREN, SAE and PRE_N carry CLK itself and move at both edges.
set controls [get_ports {PA[*] PB[*] NA[*] NB[*] WLEN WREN SAE PRE_N}]
set_output_delay -clock CLK -clock_fall -max 3.0 $controls
set_output_delay -clock CLK -max 3.0 -add_delay $controls
set_output_delay -clock CLK -clock_fall -min 0.0 -add_delay $controls
set_output_delay -clock CLK -min 0.0 -add_delay $controls

# DW must be in place 0.5 ns before the CLK fall, when WREN turns the write stacks on, so that
# the column's own DW inverter has settled
set_output_delay -clock CLK -clock_fall -max 0.5 [get_ports {DW[*]}]
set_output_delay -clock CLK -clock_fall -min 0.0 -add_delay [get_ports {DW[*]}]

# gating checks
# wr opens the write-data latches through data_open_gate for the whole CLK-high phase of a
# write, so its change at the CLK rise is the intended opening, not a glitch on a gated clock.
# The latches' closing at the CLK fall, through WLEN and WREN, keeps its setup check.
set_disable_inferred_clock_gating [get_cells data_open_gate]

# leave the replica's feedback to the macro benches
# WLOFF rises once the replica word line has closed, 1 to 2 ns after the CLK rise, and reaches
# SAE and PRE_N through two gates. Those outputs' 2 ns budget belongs to the CLK edges, so the
# path from WLOFF is not timed here. The whole-macro benches run it at every corner.
set_false_path -from [get_ports WLOFF]
