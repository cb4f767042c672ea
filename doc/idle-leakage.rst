Idle leakage
============

An idle row keeps its cell sources at VSSH = 0.5 V, so each cell holds 0.7 V (0.82 V at ff)
with reverse body bias on its off pull-down and a negative gate-source voltage on its pass
gates. The figures below come from ``benches/idle.sp`` on the schematic, one row with its
``rowdrv``, the shared ``slsw`` and the precharge devices of its 16 columns, averaged over the
last 200 ns of a 1.2 us transient. They were made by ``signoff sim signoff/pawretain.toml idle``
at the corner named, on the circuits of the commit that carries this page.

Fast, 1.32 V, 85 C
------------------

``idle.pa_per_bit`` is 166.3 pA against the specification's limit of 200 pA.

.. list-table:: Current from VDD a bit at ff, 1.32 V, 85 C (pA)
   :header-rows: 1

   * - part
     - pA a bit
   * - pull-down off, VDS 0.82 V, VSB 0.5 V
     - 67.3
   * - pull-up off, VDS 0.82 V
     - 27.3
   * - pull-up on, channel tunnelling at 0.82 V
     - 11.8
   * - pull-down on, channel tunnelling at 0.82 V
     - 2.3
   * - pass-gate overlap tunnelling, storage-node edge
     - 1.7
   * - bitline current through the precharge devices
     - 3.4
   * - ``slctl``
     - 16.8
   * - ``rowdrv``
     - 2.5
   * - ``slsw``, whole, counted against one row
     - 32.9
   * - total
     - 166.3

The cell terms come from a single cell held at the idle voltages in ngspice at the same corner
and add up to the row's measured cell current (110.6 pA a cell). The ``slsw`` term is the whole
shared header and footer, which in the macro serve 16 rows. The row also draws 1.05 nA from VSSH,
mostly MN1's leakage, which is not VDD current.

Typical, 1.2 V, 25 C
--------------------

``idle.ratio`` is 8.43 against at least 8: 533.8 pA for the row with its source lines tied to
VSS, against 63.4 pA in retention (cells 46.5, bitlines 5.8, ``slctl`` 6.9, ``rowdrv`` 2.1,
``slsw`` 2.0). The stretch ratio of 20 is out of reach with this cell: the cells and bitlines
alone draw 52.3 pA, which caps the ratio near 10.

With SWON on, as in back-to-back accesses of other rows, the same row draws 299 pA
(``idle.swon_pa_per_bit`` 18.7) and the ratio falls to 1.8. The select chain's thin-oxide devices
then see full rails. This figure is held by the project's own row ``idle_swon_ratio`` and is not
met.
