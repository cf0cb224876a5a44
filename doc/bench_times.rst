======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit 06eba6a, on eight cores with
an empty HOME and no other simulation on the machine, took 24.7 minutes of
wall time and 156.5 CPU-minutes (9,283 s user and 108 s system time of the
whole run, from ``/usr/bin/time``). It gave SIGNOFF PASS for
``signoff/core.toml`` and SIGNOFF OPEN for ``signoff/aurvex.toml``, with 34
of 35 items met, the FSM bench's landing misses open as listed in
``signoff/pending``, 4 of 4 faults of the oscillator and the one fault of
the drawn core caught. Every bench simulated the drawn core from its
extraction (45 MOSFETs after parallel fingers were merged), the search logic
as routed in the wake-up and power-down benches, and the other analog
blocks from their schematics. The budget is 190 CPU-minutes and 30 minutes,
so that the same run lands inside CI's two hours on a two-core machine, and
the run is inside both.

A second clean-clone run, on commit a62a136 (documents only changed) with
the system's Python 3.13, which is externally managed, first on ``PATH``,
took 25.1 minutes and 159.8 CPU-minutes (9,474 s user and 113 s system
time), with every figure equal to the first run's, calibrate at 14.1 to
16.7 minutes a corner and the same verdicts. The run budget is therefore
met in both.

The calibrate bench at a step tolerance of 3 (section 3) took 58.0
CPU-minutes against 81.8 in the run on 11b3beb, and its slowest corner
16.1 minutes against 22.9. The held-reset bench, new in this run, took
7.8. Earlier clean-clone runs of the work before these changes
took 168.3 to 202.9 CPU-minutes and 28.8 to 35.1 minutes, with the machine
up to 13% slower from run to run (section 4).

The critical path of the run on 06eba6a is given below, in minutes from the
start of the run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - installs, logic tests, layout, Python tests, drawn core's sign-off, extraction, ``make flow``
     - 0
     - 2.3
   * - slowest calibrate run (ff_cold)
     - 2.3
     - 18.4
   * - slowest fault rerun (``gate_stopper_width`` at ff_cold, started at 21.7)
     - 19.4
     - 24.6

The calibrate runs start first, since signoff starts the runs in the order
of the rows and the locked rows come first. Every other bench of the
configuration ran beside them on the other four cores and had ended by
18.8 minutes. The faults, which signoff runs after the rows, started at
19.4 minutes and set the rest of the path.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on 06eba6a,
against its share of the 190 CPU-minutes. Each time is the wall time of
single-thread ngspice runs, taken from the run folder as the time between the
first command file written at the start of the run and the last write of its
logs, and summed over the runs. The last row is found by difference from the
whole run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - Share (CPU-min)
   * - calibrate
     - tt, ss_hot, ss_cold, ff_cold
     - 14.4, 13.2, 14.3, 16.1
     - 58.0
     - 73
   * - held_reset
     - ss_cold, ff_cold
     - 3.4, 4.5
     - 7.8
     - 10
   * - model
     - four corners
     - 3.4 to 3.8
     - 14.3
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 1.1 to 1.2
     - 4.6
     -
   * - wakeup
     - four corners
     - 2.6 to 2.9
     - 11.1
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.0 to 2.2
     - 8.2
     -
   * - spurious
     - four corners
     - 1.3
     - 5.2
     -
   * - powerdown
     - ff_cold at 85 C
     - 3.9
     - 3.9
     -
   * - bypass
     - four corners
     - 1.2 to 1.3
     - 5.0
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 0.6 to 0.7
     - 10.0
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.4 to 0.5, 0.06
     - 5.4
     - 6
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.3, under 0.02, 1.9
     - 2.2
     - 3
   * - faults
     - gate_stopper_width, replica_finger_width, offset_resistor and fsm_early_freeze reruns
     - 2.0 to 2.9, 1.3 to 1.4, 0.6 to 0.7, 0.4
     - 17.7
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - 3.1, by difference
     - 8

Every bench is inside its share. The calibrate share falls from 84 to 73
CPU-minutes, which gives the held-reset bench its 10 and the squarer and
comparator mismatch decks one more. The four fault reruns took 9.3 minutes
(``spurious`` with the gate stopper too small, which oscillates), 5.3
(``model_q50k``), 2.7 (``detector_threshold_single``) and 0.4
(``fsm_bench``). The drawn core's own run, ``signoff run
signoff/core.toml``, took under 20 seconds, its layout fault included.

3 Step tolerance of the calibrate bench
======================================

The calibrate deck sets ``xtrtol=3`` in place of the trtol of 1 that its
d_cosim device forces (Aurvex design failures and fixes, section 2.22). The
table gives, for the present search, the time points and minutes of the
deck at trtol 1 (plain ngspice copies of the deck, alone on one core each
with seven other single-thread simulations on the machine, CPU time from
``/usr/bin/time``) and at 3 (``signoff sim signoff/aurvex.toml calibrate
--corner tt,ss_hot,ss_cold,ff_cold -j 4`` on commit b40be6d, wall time from
the run folder, with about eight simulations on the machine), and the
largest change of any figure that the bench prints. Every corner froze
the same code at both tolerances.

.. list-table::
   :header-rows: 1

   * - Corner
     - Points at 1
     - Points at 3
     - Minutes at 1
     - Minutes at 3
     - Largest change
   * - tt
     - 542,965
     - 442,517
     - 18.9
     - 15.6
     - drive -0.69%, XIN -0.36%
   * - ss_hot
     - 510,147
     - 423,502
     - 17.6
     - 14.2
     - drive -0.30%, XIN -0.25%
   * - ss_cold
     - 550,367
     - 444,733
     - 19.4
     - 15.3
     - drive -0.84%, XIN -0.36%
   * - ff_cold
     - 594,375
     - 468,708
     - 21.5
     - 17.1
     - drive -0.95%, XIN -0.43%

The peak drive moved by 0.34 to 0.60%, the supply current by 0.04 to
0.12%, the duty cycle by 0.07% at most and the frequency by 0.01%, and the
freeze and the end of full code by under 1 ns. The calibrate runs of the
clean-clone run on cb320e6, on the earlier search at trtol 1, had 547,369,
512,131, 559,728 and 608,916 points and took 20.2, 18.2, 20.6 and 22.9
minutes on 11b3beb. The 15-minute aim for a calibrate run is met at ss_hot
only.

4 Earlier runs
==============

Before the search from the first trip and the calibrate bench's step
tolerance, the same work took 168.3 CPU-minutes and 28.8 minutes on commit
5d8acd2, 178.3 and 31.1 on 1a61cfd, 190.1 and 33.4 on 1b778b1, 202.9 and
35.1 on 99340ac (with a datasheet sweep and the Python tests on the
machine for part of it), 176.8 and 30.3 on 11b3beb and 179.2 and 30.5 on
cb320e6, so the budget was met on some runs and missed on others. Calibrate
took 77 to 87 CPU-minutes of each.

The clean-clone run on commit aec3c22 took 71 minutes and about 381
CPU-minutes, with calibrate at 132 (28.5 to 37.2 minutes a corner), the
wake-up bench at 81 (3.3 us of the routed logic at a 0.2 ns step), the model
benches at 42, startup at 33 and the three-code threshold bench at 24. The
changes since then are the bit drivers without the enable NAND (71 to 45
MOSFETs in the core), the startup bench at reltol 1e-3 and a 0.2 ns step,
the corner threshold row on the single-code deck, a 1.4 us wake-up record,
a 30 us transistor comparison in the model bench, and the ``spurious`` and
``bypass`` benches by the trapezoidal method (Aurvex design failures and
fixes, sections 2.14 to 2.17, 3.5, 5.2 and 5.5).
