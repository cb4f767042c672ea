Source-line select and deselect edges
=====================================

``disturb`` at ss, 1.08 V, 0 C (schematic) on the first ``slctl`` gave ``disturb.sl_peak_mv`` =
254.5 mV, ``disturb.sl_under_mv`` = 173.7 mV and ``disturb.hd_return_ns`` = 21.0 ns, and the
source lines were still 50 mV under VSSH when the run ended, 24 ns after SEL fell. The
stored 1 of the selected row dipped to 0.78 V during selection.

Cause
-----

At select HD fell first and left SL floating at VSSH until MN1 conducted. MK's climb to MN1's
threshold coupled through the 28 um of MN1 gate overlap in each driver and lifted SL to 0.75 V,
and MN1 then pulled SL down faster than the stored 0 could follow, so the other pull-down
conducted. Deselection mirrored this. Once MK fell below MN1's threshold its last 0.7 V pushed
the floating line to -0.17 V. HD waited for MKB, which only the 0.3 um keeper raised, so at ss
HD came back 21 ns after SEL fell. MN2 (0.5 um) then needed more than 20 ns to restore SL, since
its gate is only 0.58 V above VSSH at ss.

Fix
---

Each ``sldrv`` has a 15 fF MIM capacitor (``cap_cmim``) from HD to SL. HD's edge is larger
than MK's coupled edge and comes first at select, so SL dips to 0.09 V instead of rising, MK's
climb brings it back to 0.23 V at most, and MN1 then takes it to VSS. At deselection ``slctl`` pulls MK down through a device gated by MK itself,
so MK slows near MN1's threshold and waits there while MN1 still holds SL at VSS. MKB is raised
by a pull-up that is on while SEL is low, against a sense path that is cut off as MKOK falls, so
MKB switches cleanly. HD's pull-up is then enabled by MKRST and MKB in one gate, and the HD edge
takes MK the rest of the way to VSS, so the capacitor cancels MK's last edge on SL. MN2 is
0.75 um.

``disturb`` then gave, on the schematic, with MN1 at 32 um (see the note on the source-line rise
under precharge):

.. list-table::
   :header-rows: 1

   * - corner
     - ``sl_peak_mv``
     - ``sl_under_mv``
     - ``min_diff_mv``
     - ``sl_return_ns``
     - ``hd_return_ns``
   * - tt
     - 1.1
     - 3.0
     - 699.9
     - 6.3
     - 4.8
   * - ss
     - 1.7
     - 8.7
     - 578.4
     - 15.8
     - 8.7
   * - ff
     - 0.9
     - 4.2
     - 819.9
     - 4.2
     - 3.3
   * - sf
     - 1.7
     - 9.1
     - 578.7
     - 10.6
     - 5.8
   * - fs
     - 0.9
     - 2.8
     - 579.9
     - 9.2
     - 6.9

At ss, sf and fs ``min_diff_mv`` is the least of 20 mismatch samples, and no cell flipped in any
of them. The least difference is the retention level itself (VDD less VSSH), so selection never
brings the stored nodes closer.

The return of SL to within 10 mV of VSSH is still later than one cycle at ss and sf. The last
10 mV is set by MN2, whose gate tunnelling in idle is counted in the leakage ratio. With MN2 at
0.75 um the ratio is 8.12 at tt against its limit of 8, so MN2 cannot be widened without a saving
elsewhere in the row. The capacitor and the slower MK edges also cost selection time. SEL to MKOK
is 2.66 ns at ss and MKOK rises 1.36 ns before the clock falls, against a budget of 1.5 ns and
2 ns. At deselection MK waits at MN1's threshold (0.71 V at ss) while HD rises, so the gates
overlap by 2 ns above 0.3 V at ss, and ``read.vssh_fc`` is 168 fC against 127 fC with the first
circuit.

With the drawn row's extraction in every bench, the same figures at ss became 15.3 ns for
``sl_return_ns`` and 10.05 ns for ``hd_return_ns``, after ``slctl`` and MN2 (now 1.2 um) were
resized for the extracted loads (note "Select and deselect timing on the extracted row"). At tt
they are 9.35 and 5.10 ns. MN2 is held at 1.2 um by the leakage ratio, which is 8.08 at tt on the
extracted row. Most of the source-line return at ss is still spent waiting for MK to fall to
MN1's threshold, so the return stays open at ss until the interlock is faster.
