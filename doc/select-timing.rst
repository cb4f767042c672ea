Select timing and MN1 attempts
==============================

Once precharge no longer runs under an open word line, MN1 is sized again for ``read.sl_rise_mv``
at ss, and the interlock in ``slctl`` is to be rebuilt for the lighter MK. The targets at ss are
SEL to MKOK within 1.5 ns, MKOK at least 2 ns before the CLK fall, and SL back at VSSH and HD
back high within 10 ns of deselection at every corner. Every figure below is from a nominal run
on the extracted row. ``disturb`` now switches each row's own select rails on and off with its
select, and ``read`` runs a read after a read and a write then a read with the replica's WLOFF
in the loop.

.. list-table::
   :header-rows: 1

   * - attempt
     - ``sl_rise_mv`` at ss
     - ``select_ns`` at ss
     - ``select_slack_ns`` at ss
     - ``sl_return_ns`` at ss
     - ``hd_return_ns`` at ss
   * - MN1 32 um, rails shared by all rows (before)
     - 22.6
     - 4.19
     - -0.50
     - 15.0
     - 9.88
   * - MN1 32 um, the row's own rails
     - 22.6
     - 4.20
     - -0.44
     - 12.3
     - 7.26
   * - MN1 28 um, the row's own rails
     - 25.6
     - 4.10
     - -0.34
     - 12.1
     - 7.24

The interlock itself is unchanged so far. In the second run at ss, SEL reached half VDD at
6.24 ns and MKOK at 10.44 ns, and the steps were as follows:

.. list-table::
   :header-rows: 1

   * - step at ss
     - time
   * - SEL to MKRST low
     - 0.5 ns
   * - MKRST to HDUP high, which turns XHP off
     - 0.8 ns
   * - SEL to HD at half VDD
     - 1.15 ns
   * - HD to HDB, HDB to MKSETB
     - 0.3 and 0.4 ns
   * - MKSETB to MK at half VDD
     - 0.6 ns
   * - MK at half VDD to MKB low
     - 1.0 ns
   * - MKB to MKOK
     - 0.6 ns

MN1's gates are most of MK's load, so a narrower MN1 shortens only the MK step. The budget needs
fewer stages: XHP turned off straight from the select, and MK's pull-up gated by HD itself
instead of through HDB and MKSETB. The thin-oxide devices cannot be widened, because
``idle.ratio`` is 8.08 at tt against its limit of 8.

At ss the read bench is voided by the late sense of the read after a read (the note "Sense
amplifier too slow once SAE waits for the word line"), so 25.6 mV is the first read's peak alone.
At tt, with MN1 at 28 um, ``read`` gave 31.2 mV in the first read and 33.5 mV in the read
after a read, so the read after a read raises SL about 2 mV more, and the width must be checked
again at ss once that read is measured there.
