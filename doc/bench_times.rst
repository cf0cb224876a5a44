======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit 11b3beb, on eight cores with
an empty HOME and no other simulation on the machine, took 30.3 minutes of
wall time and 176.8 CPU-minutes (10,492 s user and 119 s system time of the
whole run, from ``/usr/bin/time``). It gave SIGNOFF PASS for
``signoff/core.toml`` and SIGNOFF OPEN for ``signoff/aurvex.toml``, with 32
of 33 items met, the FSM bench's landing misses open as listed in
``signoff/pending``, 4 of 4 faults of the oscillator and the one fault of
the drawn core caught. Every bench simulated the drawn core from its
extraction (45 MOSFETs after parallel fingers were merged), the search logic
as routed in the wake-up and power-down benches, and the other analog
blocks from their schematics. The budget is 190 CPU-minutes and 30 minutes,
so that the same run lands inside CI's two hours on a two-core machine. The
CPU time is inside it and the wall time 0.3 minutes over, so the whole run
stays listed in ``signoff/pending`` as ``run_budget``.

The same work has taken from 168.3 to 202.9 CPU-minutes in earlier
clean-clone runs: 178.3 on commit 1a61cfd, 168.3 on 5d8acd2 and 190.1 on
1b778b1 (31.1, 28.8 and 33.4 minutes), with the machine up to 13% slower
from run to run, and 202.9 (35.1 minutes) on 99340ac, which adds the FSM
bench's landing sweep and the peak drive of the search to the calibrate
bench's measurement, while a one-minute datasheet sweep on two cores and the
Python tests shared the machine for part of it. Calibrate, 77 to 87
CPU-minutes, is the next lever.

The critical path of the run on 11b3beb is given below, in minutes from the
start of the run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - installs, logic tests, layout, Python tests, drawn core's sign-off, extraction, ``make flow``
     - 0
     - 2.4
   * - slowest calibrate run (ff_cold)
     - 2.4
     - 25.3
   * - slowest fault rerun (``gate_stopper_width`` at ff_cold, started at 27.6)
     - 25.3
     - 30.3

The calibrate runs start first, since signoff starts the runs in the order
of the rows and the locked rows come first. Every other bench of the
configuration ran beside them on the other four cores and had ended by 21.2
minutes, so the faults, which signoff runs after the rows, set the rest of
the path.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on 11b3beb,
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
     - 20.2, 18.2, 20.6, 22.9
     - 81.8
     - 84
   * - model
     - four corners
     - 3.6 to 4.2
     - 15.4
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 1.3 to 1.4
     - 5.3
     -
   * - wakeup
     - four corners
     - 2.9 to 3.3
     - 12.2
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.1 to 2.4
     - 8.8
     -
   * - spurious
     - four corners
     - 1.4 to 1.5
     - 5.8
     -
   * - powerdown
     - ff_cold at 85 C
     - 4.2
     - 4.2
     -
   * - bypass
     - four corners
     - 1.3 to 1.4
     - 5.5
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 0.6 to 0.8
     - 9.9
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.5, 0.06
     - 5.4
     - 5
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.4, under 0.02, 2.0
     - 2.4
     - 3
   * - faults
     - gate_stopper_width, replica_finger_width, offset_resistor and fsm_early_freeze reruns
     - 1.9 to 2.7, 1.2 to 1.3, 0.6 to 0.7, 0.4
     - 16.9
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - 3.2, by difference
     - 8

In this run every bench is inside its share except the squarer and
comparator mismatch decks, 5.4 against 5 CPU-minutes. The FSM bench grew
from 0.2 to 0.4 minutes with its landing sweep of 195 cases. The four fault
reruns took 8.9 minutes (``spurious`` with the gate stopper too small, which
oscillates), 5.0 (``model_q50k``), 2.6 (``detector_threshold_single``) and
0.4 (``fsm_bench``). The drawn core's own run, ``signoff run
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
