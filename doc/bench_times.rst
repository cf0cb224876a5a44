======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit d6c0719, on eight cores with an
empty HOME, only the system's own directories on ``PATH`` and no other
simulation on the machine, took 35.8 minutes of wall time and 221.2
CPU-minutes (13,153 s user and 120 s system time of the whole run, from
``/usr/bin/time``). It gave SIGNOFF PASS for ``signoff/core.toml`` and
SIGNOFF FAIL for ``signoff/aurvex.toml``, on the model agreement row, since
listed in ``signoff/pending``, and on the build of one fault (Aurvex design
failures and fixes, sections 2.25 and 3.6). Every bench simulated the
drawn core with its XOUT level servo from its extraction (66 MOSFETs after
parallel fingers were merged), the search logic as routed in the wake-up
and power-down benches, and the other analog blocks from their schematics.
The budget is 190 CPU-minutes and 30 minutes, so that the same run lands
inside CI's two hours on a two-core machine, and the run misses both, as
``signoff/pending`` lists. A second clean-clone run, on commit bd3b1b6
with the model agreement row listed in ``signoff/pending`` and each layout
build in a temporary folder of its own, took 36.5 minutes and 226.3
CPU-minutes (13,452 s user and 128 s system time). It gave SIGNOFF PASS for
the drawn core and SIGNOFF OPEN for the oscillator, with 36 of 38 rows met,
the two open rows listed, and 5 of 5 faults of the oscillator and the one
fault of the drawn core caught.

Against the run on d01d6e0 (166.6 CPU-minutes and 24.8 minutes) the core
with the servo added 54.6 CPU-minutes. The calibrate runs took 18.6 to 21.2
minutes a corner against 15.0 to 17.2, 14.5 CPU-minutes more. The servo
bench takes 8.2 and its fault 16.2, and the model bench 5.0 more. The
critical path is given below, in minutes from the start of
``signoff run signoff/aurvex.toml``, which began about 2.6 minutes into the
run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - slowest calibrate run (ff_cold)
     - 0
     - 21.2
   * - last row runs (mismatch samples of the threshold, squarer and comparator)
     - 21.2
     - 24.9
   * - slowest fault rerun (``servo_loop_capacitor``, ss_cold and ff_cold after tt and ss_hot)
     - 25.0
     - 33.2

The faults, which signoff runs after the rows, set the last 8 minutes of
the path. The servo fault reruns its 40 us bench at four corners on a new
build, two at a time.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on d6c0719,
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
     - 20.0, 18.6, 19.4, 21.2
     - 79.2
     - 73
   * - held_reset
     - ss_cold, ff_cold
     - 4.7, 5.8
     - 10.5
     - 10
   * - model
     - four corners
     - 5.0 to 5.5
     - 21.1
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 1.6 to 1.7
     - 6.6
     -
   * - wakeup
     - four corners
     - 2.6 to 2.8
     - 11.1
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.8 to 3.0
     - 11.8
     -
   * - spurious
     - four corners
     - 1.8 to 1.9
     - 7.3
     -
   * - powerdown
     - ff_cold at 85 C
     - 4.2
     - 4.2
     -
   * - servo
     - four corners
     - 2.0 to 2.1
     - 8.2
     - none
   * - bypass
     - four corners
     - 3.2 to 3.6
     - 13.6
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 1.0 to 1.2
     - 15.6
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.4 to 0.5, 0.1
     - 5.4
     - 6
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.3, under 0.02, 2.1
     - 2.5
     - 3
   * - faults
     - servo_loop_capacitor, replica_finger_width, offset_resistor and fsm_early_freeze reruns
     - 4.0 to 4.1, 1.6 to 1.8, 1.1 to 2.4, 0.4
     - 31.6
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - not found
     - 8

The faults' sum is that of their ngspice runs (servo 16.2, threshold 7.9,
the Q 50,000 model 7.2 and the FSM 0.4 minutes). The benches' wall times
add up to 228.7 minutes, more than the whole run's 221.2 CPU-minutes,
because at times more runs than cores were going, so the last row can not
be found by difference in this run (3.5 CPU-minutes in the run on
d01d6e0). The calibrate, bypass, threshold, faults and servo benches are
over their shares, and the servo bench had none, since it came after the
shares were set.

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

The clean-clone run on commit d01d6e0, on the cascoded core before the
XOUT level servo, took 24.8 minutes and 166.6 CPU-minutes, with SIGNOFF
PASS for the drawn core and SIGNOFF OPEN for the oscillator, the calibrate
runs at 15.0 to 17.2 minutes a corner (64.7 CPU-minutes) and the four fault
reruns at 9.8.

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
