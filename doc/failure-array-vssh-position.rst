VSSH left unconnected on the array's instance line
==================================================

In every whole-macro run the idle rows' source lines were not held at VSSH. The ``macro_sl``
bench at tt (``signoff sim signoff/sim/sim.toml macro_sl --corner tt``, extracted row) was run on
the netlists as generated before the fix, with the deck of 11328eb. Every idle row's four lines
sat between -92 and 0 mV instead of at 0.5 V, and the bench's figure was 566.9 mV against its
20 mV limit. The reads in the same run were right (32 of 32 bits), and no other whole-macro
bench looks at a source line, so ``rw_checker``, ``rw_unique``, ``power``, ``standby`` and the
energy runs had passed on a macro whose idle rows were not retained at VSSH.

Cause
-----

ngspice-45 replaces a node that is named like a ``.param`` with a new, unconnected node when
the node stands at position 100 or later on an instance line. Every sign-off run sets ``.param
vdd`` and ``.param vssh``. The array's instance (``XARR``) carried 116 nodes with VSSH at
position 115, so the sources of all 64 MN2 devices sat on one floating net. VDD stood at
position 82 and was connected. The split top of the power benches was built the same way.

Fix
---

``scripts/gen_netlists.py`` puts the array's supplies first (VDDA, VDD, VSSH, VSS) on its ports
and on its instance, and refuses to write a netlist with a parameter-named node past position 99.
A unit test checks every committed netlist and bench for such a node. On the fixed netlists
``macro_sl`` at tt gave 0.52 mV, with 32 of 32 bits read (same command, 11328eb). A precharge
or a write still kicks every idle line by up to 32.4 mV for about a nanosecond, which the bench
prints as ``sl_kick_mv``.

With VSSH wired, ``power`` at tt stopped at 256.6 ns with 'timestep too small', in the way that
the note "Timestep too small after a failed Newton attempt" describes, at a 2 ns and at a 1.5 ns
maximum step. At 1 ns it ran through (679.5 uW, 128 of 128 bits, 302457f), and so did a copy at
reltol 8e-4 (679.4 uW). The benches built like ``power`` (``power``, ``energy_read`` and
``energy_write``) take the 1 ns step. The reruns of the other whole-macro benches on the fixed
netlists are in the README's results.
