======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit 6320bb1, on eight cores with an
empty HOME, only the system's own directories on ``PATH`` and no other
simulation on the machine, took 53.3 minutes of wall time and 332.7
CPU-minutes (19,749 s user and 212 s system time of the whole run, from
``/usr/bin/time``). It gave SIGNOFF PASS for ``signoff/core.toml`` and
SIGNOFF OPEN for ``signoff/aurvex.toml``, with 37 of 39 rows met, the two
open rows listed in ``signoff/pending``, and 5 of 5 faults of the
oscillator and the one fault of the drawn core caught. Every bench
simulated the drawn core with its XOUT level servo and the servo's loop
zero from its extraction (66 MOSFETs after parallel fingers were merged),
the search logic as routed in the wake-up and power-down benches, and the
other analog blocks from their schematics. The budget is 190 CPU-minutes
and 30 minutes, so that the same run lands inside CI's two hours on a
two-core machine, and the run misses both, as ``signoff/pending`` lists.
A second clean-clone run, on commit 90a5518, whose changes since 6320bb1
are to documents alone, took 46.4 minutes and 289.3 CPU-minutes (17,169 s
user and 191 s system time) with the same verdicts and every row's figure
equal.

The machine ran slower than in the earlier runs of section 4. The servo
bench at tt, alone with one other run on the machine, took 2.39 minutes on
the core before the loop zero and 2.41 minutes on the present core (plain
ngspice copies of the bench's run, CPU time from ``/usr/bin/time``), against
2.0 to 2.1 minutes a run with eight at once in the run on d6c0719. Benches
in which the servo is off, bypass and the detector threshold at code 32,
took 40 to 60% longer than in that run as well.

The critical path is given below, in minutes from the start of ``signoff
run signoff/aurvex.toml``, which began 4.2 minutes into the run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - slowest calibrate run (ff_cold)
     - 0
     - 30.9
   * - last row runs (mismatch samples of the threshold, squarer and comparator)
     - 30.9
     - 37.3
   * - fault reruns (``servo_loop_capacitor`` last, four corners on a new build)
     - 37.3
     - 49.0

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on 6320bb1,
against its share of the 190 CPU-minutes. Each time is the wall time of
single-thread ngspice runs, taken from the run folder as the time between the
first command file written at the start of the run and the last write of its
logs, and summed over the runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - Share (CPU-min)
   * - calibrate
     - tt, ss_hot, ss_cold, ff_cold
     - 28.6, 28.1, 29.0, 30.9
     - 116.7
     - 73
   * - held_reset
     - ss_cold, ff_cold
     - 6.9, 9.1
     - 15.9
     - 10
   * - model
     - four corners
     - 7.4 to 8.5
     - 31.1
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 2.5
     - 9.9
     -
   * - wakeup
     - four corners
     - 4.0 to 5.0
     - 18.3
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 4.0 to 4.3
     - 16.6
     -
   * - spurious
     - four corners
     - 2.4 to 3.1
     - 10.9
     -
   * - powerdown
     - ff_cold at 85 C
     - 6.4
     - 6.4
     -
   * - servo
     - four corners and ff_cold at 1.08 V, 85 C
     - 2.8 to 3.5
     - 15.1
     - none
   * - bypass
     - four corners
     - 4.6 to 5.3
     - 19.8
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 1.5 to 2.0
     - 24.1
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.5 to 0.8, 0.1
     - 8.1
     - 6
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.05, 0.5, under 0.02, 2.9
     - 3.6
     - 3
   * - faults
     - servo_loop_capacitor, replica_finger_width, offset_resistor, fsm_early_freeze and cascode_bias_resistor reruns
     - 5.5 to 5.9, 2.6 to 5.5, 1.5 to 4.0, 0.5, under 0.1
     - 54.5
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - not found
     - 8

The faults' sum is that of their ngspice runs (servo 22.8, the Q 50,000
model 18.7, threshold 12.2, the FSM 0.5 and negative resistance 0.3
minutes). The benches' wall times add up to 350.9 minutes, more than the
whole run's 332.7 CPU-minutes, because at times more runs than cores were
going, so the last row can not be found by difference. The calibrate,
held_reset, model, bypass, threshold, faults and servo benches are over
their shares, and the servo bench had none, since it came after the shares
were set. The servo row at ff, 1.08 V, 85 C added one servo run, 2.8
minutes.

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

The clean-clone run on commit d6c0719, on the core with the XOUT level
servo before its loop zero, took 35.8 minutes and 221.2 CPU-minutes, with
SIGNOFF PASS for the drawn core and SIGNOFF FAIL for the oscillator on the
model agreement row and on the build of one fault (Aurvex design failures
and fixes, sections 2.25 and 3.6), the calibrate runs at 18.6 to 21.2
minutes a corner (79.2 CPU-minutes), the servo bench at 8.2 and its fault
at 16.2. A second run on bd3b1b6 took 36.5 minutes and 226.3 CPU-minutes
with SIGNOFF OPEN and 5 of 5 faults caught.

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
