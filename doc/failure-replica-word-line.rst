Word-line replica that rose too little and tripped too late
=============================================================

The first ``replica`` copied the word gate and driver with thick-oxide devices wherever the copy
sits on the real rails, and sensed its word line (RWL) through a NOR and two inverters, all thick
oxide. A deck of one extracted row, its ``rowdrv`` and the replica on WLEN at ss (the read
bench's run folder, its extracted row and stimulus, bitlines held at VDD) showed two faults.
RWL rose only to 0.47 V in the 5 ns that WLEN was high, and WLOFF rose 1.6 ns after RWL had
reached 10 % of VDD, 2.1 ns after the real word line had.

Cause
-----

The replica's word driver pull-up was a 1 um sg13_hv_pmos, which gives about 5.6 uA into the 40
fF of the replica word line at ss. In the sense chain each thick-oxide stage switched only once
its input was near the far rail, because the hv threshold (about 0.7 V at ss) leaves 0.35 V of
overdrive at 1.08 V, so three stages took 0.5 ns each.

Fix
---

An hv pMOS (XWH) on WLEN's inverse raises RWL while WLEN is high and lets go as WLEN falls,
before RWLB has risen far enough to turn the copied pull-down on, so the fall is still set by the
copied devices alone. WLOFF is now the NOR output itself. Its thick-oxide pull-up stack on RWL
conducts only once RWL is within about 0.3 V of VSS, so WLOFF waits for the tail of the fall
without further stages. A thin-oxide pull-down on RWL holds WLOFF low while RWL is high, and an hv
footer, gated by WLOFF's inverse, takes its drain current away in idle. The replica word line
carries 15 % more load than a row's (46 fF against 40 fF), so that it falls behind the real one.

The same deck then gave these figures, from WLEN's fall:

.. list-table::
   :header-rows: 1

   * - corner
     - real WL at 10 %
     - replica WL at 10 %
     - WLOFF at half VDD
     - real WL at WLOFF
     - replica WL at WLOFF
   * - tt
     - 1.17 ns
     - 1.19 ns
     - 1.34 ns
     - 11.9 mV
     - 35.3 mV
   * - ss
     - 2.16 ns
     - 2.25 ns
     - 2.64 ns
     - 0.0 mV
     - 11.3 mV
   * - ff
     - 0.84 ns
     - 0.84 ns
     - 0.89 ns
     - 59.0 mV
     - 82.7 mV
   * - sf
     - 1.49 ns
     - 1.58 ns
     - 1.76 ns
     - 3.6 mV
     - 31.7 mV
   * - fs
     - 1.70 ns
     - 1.71 ns
     - 1.92 ns
     - 10.9 mV
     - 28.9 mV

WLOFF falls 0.30 to 0.60 ns after WLEN rises. The replica alone draws 30.6 pA from VDD in idle at
tt and 192 pA at ff, 85 C (a settled 2 us transient), nearly all of it the off current of its hv
devices.
