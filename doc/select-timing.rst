Select timing and MN1 attempts
==============================

Once precharge no longer runs under an open word line, MN1 is sized again for ``read.sl_rise_mv``
at ss, and the interlock in ``slctl`` is rebuilt for the lighter MK. The targets at ss are SEL to
MKOK within 1.5 ns, MKOK at least 2 ns before the CLK fall, and SL back at VSSH and HD back high
within 10 ns of deselection at every corner. Every figure below is from a nominal ``disturb`` run
on the extracted row, unless the row says otherwise.

Interlock
---------

At select, SEL starts HD's fall through XHNS, a thick-oxide device on VSS, and through XHN once
the row's VSSS is down. XRNS drops MKRST, which turns XHP off through XUPH. XSPG passes HD itself
to the gate of MK's pull-up (XMKP) once HD is a threshold below SEL, so MK rises only after MN2 is
off and without the inverter and NAND that sat between HD and XMKP before. XKSN senses MK past
MN1's threshold and MKOK rises. Deselection is unchanged: MKRST rises once SEL and WL are low, MK
falls to MN1's threshold and waits there, and HD rises once MK is sensed low.

Idle leakage bounds every thin-oxide device of the interlock. With the row's rails clamped to
VSSH in idle, a thin-oxide gate that faces a node at the other rail tunnels about 1.1 pA/um at
tt, and ``idle.ratio`` at tt is within 0.3 pA of its limit with the interlock of the previous
version (8.04, the rails of each row's own). XMKP alone takes 6.7 pA of the 12.2 pA that the
previous ``slctl`` draws in idle. The new interlock therefore spends its thin oxide on XMKP and
XSPG, and uses thick-oxide devices on VSS and VDD for the edges that VSSS would otherwise hold up.
The idle current of ``slctl`` in the table is from a schematic deck of ``slctl`` alone at tt, with
VDDS and VSSS at 0.5 V and SEL and WL low (a settled 2 us transient).

Attempts
--------

Rows 1 to 3 are from the previous layout, rows 4 to 8 use the select rails and decoders of the
previous version, and rows 9 to 15 the rails of each row's own with their idle clamps and the
decoder on PA, PB, NA and NB. Times are at ss.

.. list-table::
   :header-rows: 1

   * - attempt
     - ``select_ns``
     - ``select_slack_ns``
     - ``sl_return_ns``
     - ``hd_return_ns``
     - ``slctl`` idle, tt
     - run
   * - 1. MN1 32 um, rails shared by all rows
     - 4.19
     - -0.50
     - 15.0
     - 9.88
     -
     -
   * - 2. MN1 32 um, the row's own rails
     - 4.20
     - -0.44
     - 12.3
     - 7.26
     -
     -
   * - 3. MN1 28 um, the row's own rails
     - 4.10
     - -0.34
     - 12.1
     - 7.24
     -
     -
   * - 4. as 3, redrawn row
     - 3.48
     - 0.33
     - 9.18
     - 6.43
     - 12.19 pA
     - select-2
   * - 5. HD passed to XMKP's gate by a 1 um thick-oxide device, HDB and its NAND removed; XMKP 8 um, XKSN 8 um, XKOP 2 um, XUPR 1.5 um, XRN1 2 um
     - 3.25
     - 0.56
     - 9.34
     - 6.80
     - 18.56 pA
     - select-4
   * - 6. as 5, a 2 um thin-oxide pass device, XMKP 10 um, XKSN 12 um
     - 2.42
     - 1.39
     - 10.44
     - 7.06
     - 25.56 pA
     - select-5
   * - 7. as 6, XRN1 4 um, XUPR 3 um, XHN 2.4 um, XHNS 2 um, XKSN 8 um
     - 2.30
     - 1.50
     - 10.42
     - 7.03
     - 31.40 pA
     - select-6
   * - 8. as 7, XKSP 1 um at 0.45 um
     - 2.28
     - 1.52
     - 10.54
     - 7.08
     - 31.40 pA
     - select-7
   * - 9. as 8
     - 2.94
     - -0.11
     - 9.54
     - 6.94
     - 31.40 pA
     - select-8
   * - 10. interlock of row 4
     - 4.12
     - -1.28
     - 9.34
     - 6.24
     - 12.19 pA
     - select-17
   * - 11. thin-oxide widths back to row 4's, a 2 um thick-oxide pass device, XRNS 2 um and XHNS 6 um on VSS, XMKP 6 um
     - 3.57
     - -0.76
     - 9.44
     - 6.70
     - 12.54 pA
     - select-9
   * - 12. as 11, a 0.5 um thin-oxide pass device, XMKP 5 um, XUPH 4 um beside XUPR
     - 3.30
     - -0.48
     - 9.45
     - 6.77
     - 12.46 pA
     - select-11
   * - 13. as 12, XRN1, XUPR and XHN removed, XRNS 4 um, XUPH 6 um, XMKP 6 um, XKSP 4 um, XKSN 12 um
     - 3.68
     - -0.84
     - 9.40
     - 6.49
     - 11.45 pA
     - select-14
   * - 14. as 13 with XHN
     - 3.24
     - -0.42
     - 9.39
     - 6.60
     - 12.32 pA
     - select-20
   * - 15. as 14, XMKP 5 um, kept
     - 3.29
     - -0.46
     - 9.45
     - 6.60
     - 10.97 pA
     - select-29

Row 14's interlock with the select rails of row 4 gave 2.83 ns, 0.97 ns, 9.32 ns and 6.69 ns
(select-21). With the rails of each row's own, ``idle`` at tt gave 7.996 for row 12's interlock
(13.16 pA in ``slctl`` on the extracted row) and an ``idle.swon_ratio`` of 7.96 for row 14's
(13.09 pA), so row 15 gives up 0.05 ns for 1.35 pA. Of the thin-oxide choices, XMKP at 5 um costs
less time than a 0.3 um XSPG, which saved 0.64 pA and gave 3.36 ns (select-30). With row 15,
``idle`` at tt gives 8.11 for ``idle.ratio`` and 8.07 for ``idle.swon_ratio``, with 12.20 pA in
``slctl`` on the extracted row against 12.8 pA before (select-31).

Steps at ss
-----------

The steps of row 14's interlock against the previous one (row 10), both with the rails of each
row's own, from the CLK rise at 5 ns:

.. list-table::
   :header-rows: 1

   * - event at ss
     - row 10
     - row 14
   * - VDDS at 90 % of VDD
     - 6.72 ns
     - 6.71 ns
   * - SEL at half VDD
     - 7.17 ns
     - 7.18 ns
   * - VSSS at 10 % of VDD
     - 7.85 ns
     - 7.77 ns
   * - MKRST at half VDD
     - 8.12 ns
     - 8.23 ns
   * - HD at half VDD
     - 8.62 ns
     - 8.31 ns
   * - MKSETB at half VDD
     - 9.27 ns
     - 8.81 ns
   * - MK at half VDD
     - 9.82 ns
     - 9.36 ns
   * - MKB at half VDD
     - 10.86 ns
     - 10.08 ns
   * - MKOK at half VDD
     - 11.28 ns
     - 10.42 ns

SEL reaches half VDD 2.2 ns after the CLK rise, against 0.8 ns in the budget, and VSSS comes down
0.6 ns after it, because the footer turns on with SEL itself. The interlock then needs 2.6 ns from
VSSS to MKOK. Three parts of it remain slow. HD's fall fights XHP until MKRST has turned it off.
MK slows above half VDD, because VDDS sags to 0.86 V while XMKP draws MK's charge through the
header. MKB starts about 0.2 V above VDD, kicked by SEL and HDUP through 6.5 and 6.3 fF of
wiring, so XKSN needs MK at about 0.85 V to pull it down.

Neither target can be met by ``slctl`` alone while SEL and VSSS arrive this late. In a trial copy
with the footer driven by an inverter of SELB, so that VSSS came down with VDDS, ``select_ns`` was
2.92 ns, but VSSS then stayed at VSS longer after deselection and ``sl_return_ns`` rose to 12.8 ns
(select-19). A faster SEL from the decoder is the larger lever.

MN1
---

MN1's gates are most of MK's load, so a narrower MN1 shortens only the MK step. At ss ``read``
gave 26.5 mV of ``sl_rise_mv`` with MN1 at 28 um on the redrawn row, against 30 mV, in the read
after a read as in the first read (select-1, select-10), so MN1 stays at 28 um.
