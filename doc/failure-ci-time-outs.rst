Time-outs and run order in CI on a slower machine
=================================================

The clean-clone ``.ci/run`` of 0083d18 (8 cores at 2.0 GHz, empty HOME) ended ``SIGNOFF FAIL``
after 8640 s. Four of the five ``read`` runs and the ``power`` run reached their 30-minute
time-outs, so ``read_split``, ``power_bits`` and ``read_q_correct`` gave no value. Every planted
fault was caught, but the fault runs took 1427 s, most of it the decoder fault's ``decode`` run
at tt.

Cause
-----

On this machine ``read`` takes 25 to 30 minutes a corner, ``power`` 30, ``decode`` 25,
``rw_checker`` 63 to 65 and ``rw_unique`` about 88, with eight runs at a time. signoff starts
runs in the order of the configuration's rows, so ``decode`` at four corners began 90 minutes in,
behind the ``disturb`` samples, and the fault runs wait for every bench.

Fix
---

``read``, ``power`` and ``decode`` have 60-minute time-outs, ``idle`` 20, ``rw_checker`` 120 and
``rw_unique`` 120 (150 before its cases moved to ``rw_cases``, which has 60). The rows of ``decode``, ``standby`` and ``macro_sl`` come before the
``disturb`` samples, and the decoder fault is judged by ``disturb_hd_return``, whose runs take
about a minute (7ff00a0). CI on that configuration still overran its 120-minute stop, so the
benches were shortened as well: the whole-macro benches and ``read`` start from the stored states
instead of an operating point held by ``.ic``, ``decode`` simulates the sequencer less its
write-data path, and ``rw_unique``'s cases run as ``rw_cases`` (note "Run time of the whole-macro
benches", attempts 4 and 5).

The first ``macro_sl`` deck on the fixed netlists gave 503 mV, because it judged the source lines
from the operating point on (0.17 V for the first 0.5 ns), took each 27 mV precharge kick as a
level, and counted row 5 as idle while the last reset cycle had already selected it. The bench
now starts with an idle cycle and judges each line at the end of every cycle (11328eb).
