Sense-amplifier offset
======================

Two first cuts of ``sa`` missed the offset target, both measured with ``sa_offset`` on the
schematic through ``signoff sim`` at tt.

Unequal output loads
--------------------

The first netlist showed -5.2 mV of offset without any mismatch. The NAND output latch and the
DONE gate loaded OUTN and OUTP unequally, and by an amount that depended on the bit last stored.
Each output now drives one equal inverter, and those feed a NOR latch with DONE built from both.
The offset without mismatch fell to within the 0.1 mV step of the search.

Minimum-size latch
------------------

The first sizing gave 24 mV of offset sigma over 40 samples. The latch nMOS at minimum size
weighed 1.4 times more than the input pair, because the pair ran at a high overdrive and gave
little gain ahead of the latch. A wide input pair (16/0.26 um) behind a tail that limits its
current, and latch nMOS of 4/0.4 um, gave 5.4 mV at tt and 7.7 mV at ff, the worst corner.
