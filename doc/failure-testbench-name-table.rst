Sequencer testbench crash on a failure
======================================

With the sequencer's outputs renamed to the predecoded lines, ``seq_bench`` passed on the design
but ``vvp`` stopped with a segmentation fault on the planted SAE fault, before it printed any
line, so the fault gave no count.

Cause
-----

``output_name`` looked the group name up in a string array declared inside the automatic
function. Icarus Verilog 13 crashes when such a function returns, and the function is called
only when a check fails, so the passing run never reached it (a backtrace in ``gdb`` ended in
``of_RET_STR``).

Fix
---

``output_name`` picks the name with a chain of comparisons and no array. Both planted sequencer
faults were then caught (7562 and 320 failures).
