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

The figures below come from one ``make crossings`` at commit f40210f, whose circuits, benches
and signoff configuration equal those of main at 116be48. Every bench simulated the extracted
drawn row with the other blocks as schematics. Each figure is nominal, without mismatch, so
``hold_snm`` and ``sa_offset`` give the nominal cell and latch where their rows take mean minus
3 sigma and sigma over 40 samples, and ``hold_snm`` runs at the crossing's own supply. The limits
are those of the specification and of the project's own rows. Several rows are held in CI at one
corner only (``leak_ratio`` and ``idle_swon_ratio`` at tt, ``leak_per_bit`` at ff, ``sl_rise``
at ss), and they are compared with the same limit here.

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
     - no value
     - met, ``ss_cap_bcs`` stopped
   * - ``decode_overlap`` (``decode.overlap_ns``)
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - no value
     - met, ``ss_cap_bcs`` stopped
   * - ``decode_sel_fall`` (``decode.sel_fall_ns``)
     - at most 2 ns
     - 1.79
     - 1.12
     - 0.61
     - 0.75
     - no value
     - met, ``ss_cap_bcs`` stopped
   * - ``read_split`` (``read.split_ns``)
     - at most 3 ns
     - 0.606
     - 0.336
     - 0.188
     - 0.203
     - 0.600
     - met
   * - ``sl_rise`` (``read.sl_rise_mv``)
     - at most 30 mV
     - 28.5
     - 31.5
     - 28.3
     - 35.5
     - 22.7
     - missed at ``ff_hot_low`` and ``ff_cap_wcs``
   * - ``read_penalty`` (``read.penalty_pct``)
     - at most 10 % (stretch)
     - 5.71
     - 5.06
     - 2.96
     - 3.59
     - 4.80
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
     - 2.35
     - 7.55
     - 7.36
     - 7.26
     - 12.64
     - missed except at ``ss_cap_bcs``
   * - ``leak_per_bit`` (``idle.pa_per_bit``)
     - at most 200 pA
     - 7.15
     - 135.4
     - 14.5
     - 167.7
     - 0.38
     - met
   * - ``idle_swon_ratio`` (``idle.swon_ratio``)
     - at least 8
     - 0.65
     - 0.64
     - 1.37
     - 0.63
     - 8.80
     - missed except at ``ss_cap_bcs`` (open at tt)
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
     - 579.7
     - 579.6
     - 819.5
     - 819.6
     - 579.7
     - met
   * - ``disturb_sl_peak`` (``disturb.sl_peak_mv``)
     - at most 50 mV
     - 2.26
     - 1.94
     - 14.06
     - 13.95
     - 2.60
     - met
   * - ``disturb_sl_under`` (``disturb.sl_under_mv``)
     - at most 50 mV
     - 4.43
     - 8.68
     - 4.53
     - 12.48
     - 4.19
     - met
   * - ``disturb_sl_return`` (``disturb.sl_return_ns``)
     - at most 10 ns
     - 20.2
     - 10.6
     - 9.72
     - 9.61
     - 1023.4
     - missed at ``ss_hot``, ``ff_hot_low`` and ``ss_cap_bcs``
   * - ``disturb_hd_return`` (``disturb.hd_return_ns``)
     - at most 10 ns
     - 14.6
     - 8.52
     - 4.93
     - 5.53
     - 15.9
     - missed at ``ss_hot`` and ``ss_cap_bcs``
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
     - 0.10
     - 0.10
     - 0.10
     - met

``disturb.sl_return_ns`` adds 1000 ns when a source line is still more than 10 mV from VSSH at the
end of the 40 ns run, so 1023.4 at ``ss_cap_bcs`` means that the line had not come back by then.
``sa_offset`` at the nominal latch resolves to the bench's search step (0.098 mV), which shows
that the latch still resolves both ways at every crossing. ``read`` and ``disturb`` also print,
outside any row, the time from SEL to MKOK (``disturb.select_ns``: 5.73, 3.35, 2.07, 2.29 and
5.60 ns in the order of the table) and HD's return after a read (``read.hd_return_ns``: 19.4,
11.3, 6.3, 7.4 and 20.0 ns).

Causes
------

Decode stopped at ``ss_cap_bcs``
    ngspice stopped with 'timestep too small' at node ``clk`` at 724.0 ns of the 725 ns run, so
    ``decode`` printed nothing. This is the convergence failure already listed as open
    (``macro_convergence``), whose cause is not found. It was not rerun.

Source line slow to return at ss
    After deselection MK falls to about 0.7 V and lingers there, as ``slctl`` intends, but the
    far-end MK sense then takes several nanoseconds to raise MKB, so HD's pull-up starts late. In a
    140 ns copy of the ``ss_cap_bcs`` deck, MK reached 0.75 V 7.7 ns after SEL fell, HD started to
    rise at 13.8 ns and was at 90 % of VDD at 15.7 ns, and the source lines were within 10 mV of
    VSSH only at 24.3 ns, because MN2 (0.75 um) restores the last tens of millivolts slowly at ss.
    The extracted HD (48.2 fF against the 8 fF estimate) slows HD's rise as well. The CI corner
    ss on the same extracted row gives the same picture (``signoff sim signoff/pawretain.toml
    disturb --corner ss --samples 0``: ``hd_return_ns`` 16.0 and ``sl_return_ns`` 1023.4), so the
    crossing adds nothing that ss does not already show. Both belong to the open items
    ``disturb_sl_return``, ``select_budget_ss``, ``row_hd_load`` and ``row_extracted_macro``. At
    ``ff_hot_low`` the return is 10.6 ns, where MN2 is at its weakest gate drive among the fast
    crossings.

Source-line rise at ff
    ``read.sl_rise_mv`` peaks about 0.3 ns after the word line opens and falls to 12 mV within
    1 ns (``ff_cap_wcs``: 6.0 mV at WL's mid-point, 35.4 mV at its peak, 0.6 mV 2 ns later). Four
    fast cells draw their read current through MN1 while precharge still overlaps the word line
    (as MN1's sizing assumes), and MN1 (32 um) was sized for 29 mV at ss. The CI corner ff gives the same 35.5 mV (``signoff
    sim signoff/pawretain.toml read --corner ff --samples 0``), so the miss comes from the fast
    devices at 85 C and not from the capacitor corner. The row ``sl_rise`` is held at ss only,
    where the specification sizes MN1, so CI does not judge it at ff.

Leakage ratio below 8
    ``leak_ratio`` is defined at tt. At every hot crossing the periphery of the retained row
    dilutes the cells' saving. At ``ss_hot`` the retained row draws 114 pA, of which the cells are
    27.7 pA and ``slctl``, ``slsw`` and ``rowdrv`` 85 pA. At the hot fast crossings the cells draw
    1.3 to 1.7 nA and ``slctl`` with ``slsw`` about 0.8 nA more, and at ``ff_cold`` ``slctl``
    draws 40.0 pA against the cells' 165.4 pA. The ratio with the select rails on
    (``idle_swon_ratio``) is below 1.4 wherever it misses, for the reason listed in the open item
    of that row.
