Crossing runs
=============

The sign-off corners of the macro (tt, ss, ff, sf and fs) move process, supply, temperature and
the passive-device corner together. The crossing runs take each block's shortest bench once to
the combinations that those corners leave out, to find the blocks that stop working there. They
are not part of CI and gate nothing.

Running
-------

You start them with::

    make crossings

The target builds the project (``make all``), then runs ``decode``, ``read``, ``idle``,
``disturb``, ``hold_snm`` and ``sa_offset`` at every crossing through ``signoff sim`` on
``signoff/crossings/crossings.toml``, without mismatch and with two ngspice runs at a time. That
configuration includes ``signoff/pawretain.toml``, so the benches, the library and the drawn row
are the same as in CI, and adds only the corners below. It sits in its own folder because
``make check`` runs every configuration directly under ``signoff/``. What ``signoff sim`` prints is
kept in ``build/crossings/crossings.log``, and each run's deck and log are in
``build/crossings/runs/spec/BENCH/CORNER/``. A whole run takes about an hour on two cores,
most of it in ``decode``. The target fails when any run gives no value.

.. list-table:: Crossings (VSSH is 0.5 V in each)
   :header-rows: 1

   * - corner
     - devices
     - VDD
     - temperature
     - cap, res, hbt
   * - ``ss_hot``
     - ss
     - 1.08 V
     - 85 C
     - wcs, wcs, wcs
   * - ``ff_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs, bcs, bcs
   * - ``ff_cold``
     - ff
     - 1.32 V
     - 0 C
     - bcs, bcs, bcs
   * - ``ff_cap_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs, wcs, bcs
   * - ``ss_cap_bcs``
     - ss
     - 1.08 V
     - 0 C
     - bcs, bcs, wcs

The last two put the MIM capacitors and the wire loads of the schematic blocks at the corner
opposite to the transistors. The macro holds no HBT, so the hbt corner has no effect. The
extracted capacitance of the drawn row does not follow the capacitor corner.

Results
-------

The figures below come from one run of the benches of ``make crossings`` at commit e8ed968,
started by hand as ``signoff sim`` with four runs at a time in place of two, which changes
nothing but the run time. The ``sa_offset`` deck of that commit had a 50 ps maximum step, which
is back at 5 ps since. Every bench simulated the extracted drawn row with the other blocks as
schematics, and ``decode`` loaded each decoder with the drawn row's extracted net wiring. Each
figure is nominal, without mismatch, so ``hold_snm`` and ``sa_offset`` give the nominal cell and
latch where their rows take mean minus 3 sigma and sigma over 40 samples, and ``hold_snm`` runs
at the crossing's own supply. The limits are those of the specification and of the project's
own rows. Several rows are held in CI at one corner only (``leak_ratio`` and
``idle_swon_ratio`` at tt, ``leak_per_bit`` at ff, ``sl_rise`` at ss), and they are compared with
the same limit here.

.. list-table:: Crossing results, extracted row with schematic periphery
   :header-rows: 1

   * - row (figure)
     - limit
     - ``ss_hot``
     - ``ff_hot_low``
     - ``ff_cold``
     - ``ff_cap_wcs``
     - ``ss_cap_bcs``
     - status
   * - ``decode_wrong_wl`` (``decode.wrong_wl``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``decode_overlap`` (``decode.overlap_ns``)
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``decode_sel_fall`` (``decode.sel_fall_ns``)
     - at most 2 ns
     - 1.95
     - 1.18
     - 0.69
     - 0.83
     - 1.75
     - met
   * - ``read_split`` (``read.split_ns``)
     - at most 3 ns
     - 0.641
     - 0.346
     - 0.196
     - 0.210
     - 0.637
     - met
   * - ``sl_rise`` (``read.sl_rise_mv``)
     - at most 30 mV
     - 28.4
     - 31.4
     - 28.4
     - 35.4
     - 22.5
     - missed at ``ff_hot_low``, ``ff_cap_wcs``
   * - ``read_penalty`` (``read.penalty_pct``)
     - at most 10 % (stretch)
     - 5.92
     - 4.92
     - 3.02
     - 3.55
     - 4.84
     - met
   * - ``read_q_correct`` (``read.q_correct``)
     - 16 bits
     - 16
     - 16
     - 16
     - 16
     - 16
     - met
   * - ``leak_ratio`` (``idle.ratio``)
     - at least 8
     - 1.95
     - 7.39
     - 6.46
     - 7.02
     - 11.61
     - missed at ``ss_hot``, ``ff_hot_low``, ``ff_cold``, ``ff_cap_wcs``
   * - ``leak_per_bit`` (``idle.pa_per_bit``)
     - at most 200 pA
     - 8.6
     - 138.4
     - 16.5
     - 173.5
     - 0.4
     - met
   * - ``idle_swon_ratio`` (``idle.swon_ratio``)
     - at least 8
     - 0.43
     - 0.45
     - 1.02
     - 0.45
     - 7.21
     - missed at every crossing
   * - ``disturb_flipped`` (``disturb.flipped``)
     - 0 cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``disturb_min_diff`` (``disturb.min_diff_mv``)
     - at least 540 mV
     - 579.5
     - 579.6
     - 819.6
     - 819.7
     - 579.5
     - met
   * - ``disturb_sl_peak`` (``disturb.sl_peak_mv``)
     - at most 50 mV
     - 2.34
     - 7.43
     - 6.27
     - 5.81
     - 2.85
     - met
   * - ``disturb_sl_under`` (``disturb.sl_under_mv``)
     - at most 50 mV
     - 3.43
     - 3.77
     - 4.66
     - 4.75
     - 3.40
     - met
   * - ``disturb_sl_return`` (``disturb.sl_return_ns``)
     - at most 10 ns
     - 12.8
     - 6.7
     - 3.5
     - 4.7
     - 14.8
     - missed at ``ss_hot``, ``ss_cap_bcs``
   * - ``disturb_hd_return`` (``disturb.hd_return_ns``)
     - at most 10 ns
     - 8.91
     - 5.22
     - 2.98
     - 3.36
     - 9.77
     - met
   * - ``disturb_written`` (``disturb.written``)
     - 16 bits
     - 16
     - 16
     - 16
     - 16
     - 16
     - met
   * - ``hold_snm`` (``hold_snm.snm_mv``, nominal)
     - at least 60 mV
     - 246.3
     - 231.1
     - 345.6
     - 311.2
     - 252.6
     - met
   * - ``sa_offset`` (``sa_offset.offset_mv``, nominal)
     - at most 12 mV
     - -0.10
     - 0.10
     - -0.10
     - -0.10
     - 0.10
     - met

``sa_offset`` at the nominal latch resolves to the bench's search step (0.098 mV), which shows
that the latch still resolves both ways at every crossing. ``read`` and ``disturb`` also print,
outside any row, the time from SEL to MKOK (``disturb.select_ns``: 4.31, 2.54, 1.52, 1.70 and
4.17 ns in the order of the table) and HD's return after a read (``read.hd_return_ns``: 16.4,
9.6, 5.3, 6.3 and 16.3 ns).

An earlier run at commit f40210f, before ``slctl`` was resized for the extracted loads, had
``decode`` stop at ``ss_cap_bcs`` with 'timestep too small' and the source line still off VSSH
at the end of the ``ss_cap_bcs`` run. Both are gone in the run above.

Causes
------

Source line slow to return at ss
    After deselection MK falls to about 0.7 V and lingers there, as ``slctl`` intends, but the
    far-end MK sense then takes several nanoseconds to raise MKB, so HD's pull-up starts late, and
    MN2 restores the last tens of millivolts slowly at ss. In the run above HD is back within
    10 ns at every crossing (8.9 ns at ``ss_hot``, 9.8 ns at ``ss_cap_bcs``), but the source lines
    take 12.8 and 14.8 ns there. The CI corner ss on the same extracted row gives 15.0 ns (the
    clean-clone run of e8ed968), so the crossings add nothing that ss does not already show. Both
    belong to the open items ``disturb_sl_return`` and ``select_budget_ss``.

Source-line rise at ff
    ``read.sl_rise_mv`` peaks about 0.3 ns after the word line opens and falls to 12 mV within
    1 ns (``ff_cap_wcs``: 6.0 mV at WL's mid-point, 35.4 mV at its peak, 0.6 mV 2 ns later). Four
    fast cells draw their read current through MN1 while precharge still overlaps the word line
    (as MN1's sizing assumes), and MN1 (32 um) was sized for 29 mV at ss. The CI corner ff gives the same 35.5 mV (``signoff
    sim signoff/pawretain.toml read --corner ff --samples 0``), so the miss comes from the fast
    devices at 85 C and not from the capacitor corner. The row ``sl_rise`` is held at ss only,
    where the specification sizes MN1, so CI does not judge it at ff.

Leakage ratio below 8
    ``leak_ratio`` is defined at tt. At every hot crossing and at ``ff_cold`` the periphery of
    the retained row dilutes the cells' saving. In the earlier run at f40210f, at ``ss_hot`` the
    retained row drew 114 pA, of which the cells are
    27.7 pA and ``slctl``, ``slsw`` and ``rowdrv`` 85 pA. At the hot fast crossings the cells draw
    1.3 to 1.7 nA and ``slctl`` with ``slsw`` about 0.8 nA more, and at ``ff_cold`` ``slctl``
    drew 40.0 pA against the cells' 165.4 pA. The resized ``slctl`` leaks more, and the ratio at
    ``ss_hot`` fell from 2.35 to 1.95. The ratio with the select rails on (``idle_swon_ratio``) is
    at most 1.02 except at ``ss_cap_bcs`` (7.21), for the reason listed in the open item of that
    row.
