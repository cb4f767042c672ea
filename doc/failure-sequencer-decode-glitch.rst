Sequencer decode glitches
=========================

With AT and AC formed as the access register ANDed with each address register, a transient of
the sequencer's SPICE netlist at tt showed 60 ps pulses on AC0 at a read-to-idle edge and on AC1
and AC2 at the asynchronous reset. Such a pulse selects a neighbouring row for a moment, because
the two registers change at slightly different times.

AT and AC now come straight from registers of their own (CE and each address bit, CE and its
complement), so each line changes once at the clock edge. This takes 28 registers instead of 24.

Yosys also copied the inferred DW latch enable sixteen times and could not map a latch with a
reset, which added 16 gates. The enable gate and the kit's resettable latches are instantiated by
name in the RTL, which took the sequencer from 114 to 97 cells.
