======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit d01d6e0, on eight cores with
an empty HOME and no other simulation on the machine, took 24.8 minutes of
wall time and 166.6 CPU-minutes (9,888 s user and 109 s system time of the
whole run, from ``/usr/bin/time``). It gave SIGNOFF PASS for
``signoff/core.toml`` and SIGNOFF OPEN for ``signoff/aurvex.toml``, with 35
of 36 items met, the FSM bench's landing misses open as listed in
``signoff/pending``, 4 of 4 faults of the oscillator and the one fault of
the drawn core caught. Every bench simulated the drawn cascoded core from
its extraction (51 MOSFETs after parallel fingers were merged), the search
logic as routed in the wake-up and power-down benches, and the other analog
blocks from their schematics. The budget is 190 CPU-minutes and 30 minutes,
so that the same run lands inside CI's two hours on a two-core machine, and
the run is inside both.

The cascoded core added 10.1 CPU-minutes against the run on 06eba6a
(156.5), most of it in calibrate (6.7 more) and bypass (6.4 more). The
bypass bench now takes 2.8 to 2.9 minutes a corner against 1.2 to 1.3 on
the earlier core, over its share. Its cause was not looked into.

The critical path of the run on d01d6e0 is given below, in minutes from
the start of the run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - installs, logic tests, layout, Python tests, drawn core's sign-off, extraction, ``make flow``
     - 0
     - 2.2
   * - slowest calibrate run (ff_cold)
     - 2.2
     - 19.4
   * - slowest fault rerun (``replica_finger_width`` at ff_cold, started at 23.0)
     - 21.5
     - 24.6

The calibrate runs start first, since signoff starts the runs in the order
of the rows and the locked rows come first. Every other bench of the
configuration ran beside them on the other four cores and had ended by
21.5 minutes. The faults, which signoff runs after the rows, started at
21.5 minutes and set the rest of the path.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on d01d6e0,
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
     - 15.9, 15.0, 16.5, 17.2
     - 64.7
     - 73
   * - held_reset
     - ss_cold, ff_cold
     - 3.8, 4.6
     - 8.4
     - 10
   * - model
     - four corners
     - 3.8 to 4.2
     - 16.1
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 1.3
     - 5.2
     -
   * - wakeup
     - four corners
     - 2.6 to 2.7
     - 10.5
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.2 to 2.4
     - 9.1
     -
   * - spurious
     - four corners
     - 1.4
     - 5.5
     -
   * - powerdown
     - ff_cold at 85 C
     - 3.8
     - 3.8
     -
   * - bypass
     - four corners
     - 2.8 to 2.9
     - 11.4
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 0.7 to 0.9
     - 11.4
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.4, 0.1
     - 4.9
     - 6
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.3, under 0.02, 1.9
     - 2.3
     - 3
   * - faults
     - replica_finger_width, offset_resistor, fsm_early_freeze and cascode_bias_resistor reruns
     - 1.4 to 1.6, 0.7 to 1.0, 0.3, under 0.02
     - 9.8
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - 3.5, by difference
     - 8

Bypass is 4.4 CPU-minutes over its share and the threshold deck 1.4, and
the rest is inside its share. The faults take 7.9 CPU-minutes less than on
the earlier core, because the cascode's bias fault reruns only the
``negres`` AC bench where the stopper fault reran ``spurious`` for 9.3
minutes. The drawn core's own run, ``signoff run signoff/core.toml``, took
under 20 seconds, its layout fault and the kit's antenna deck included.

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

The clean-clone run on commit 06eba6a, on the earlier core without the
cascode, took 24.7 minutes and 156.5 CPU-minutes, with calibrate at 58.0
CPU-minutes (13.2 to 16.1 minutes a corner), bypass at 5.0 and the four
fault reruns at 17.7, the ``gate_stopper_width`` rerun of ``spurious``
among them. A second run of the same work on a62a136, with the system's
externally managed Python 3.13 first on ``PATH``, took 25.1 minutes and
159.8 CPU-minutes with every figure equal.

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
