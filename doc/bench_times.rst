======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit 1a61cfd, on eight cores with
an empty HOME, took 31.1 minutes of wall time and 178.3 CPU-minutes (10,569 s
user and 126 s system time of the whole run, from ``/usr/bin/time``). It gave
SIGNOFF PASS for ``signoff/core.toml`` and ``signoff/aurvex.toml``, with 31 of
31 specification items, 4 of 4 faults of the oscillator and the one fault of
the drawn core. The budget is 190 CPU-minutes, so that the same run lands
inside CI's two hours on a two-core machine. Every bench simulated the drawn
core from its extraction (45 MOSFETs after parallel fingers were merged), the
search logic as routed in the wake-up and power-down benches, and the other
analog blocks from their schematics. No other simulation shared the machine.

The same work was run twice more from clean clones. The run on commit
5d8acd2, which differs from 1a61cfd in the ``bypass`` bench's integration
method and in documents only, took 28.8 minutes and 168.3 CPU-minutes with
the same verdicts and the same figures (``bypass`` aside, within 0.01%). The
run on commit 1b778b1, which changes this document only, took 33.4 minutes
and 190.1 CPU-minutes (11,271 s user and 138 s system time) with the same
verdicts, every bench 2 to 14% slower than on 1a61cfd and calibrate at 87.3
CPU-minutes (19.1 to 24.8 minutes a corner). The budget is therefore met
only while the machine runs at the speed of the first two runs, and the
whole run stays listed in ``signoff/pending`` as ``run_budget`` until it
fits with margin. Calibrate, 77 to 87 CPU-minutes, is the next lever.

The run on commit 99340ac, which adds the FSM bench's landing sweep (24 s
of CPU time in a ``signoff sim`` run) and the peak drive of the search to
the calibrate bench's measurement, took 35.1 minutes and 202.9 CPU-minutes
(12,033 s user and 140 s system time). It gave SIGNOFF PASS for the drawn
core and SIGNOFF OPEN for the oscillator, with only the listed landing
misses open. A one-minute datasheet sweep on two cores and the Python tests
shared the machine for part of that run.

The critical path of the run on 1a61cfd is given below, in minutes from the
start of the run.

.. list-table::
   :header-rows: 1

   * - Step
     - Start
     - End
   * - installs, logic tests, layout, Python tests, drawn core's sign-off, extraction
     - 0
     - 0.3
   * - search logic through the stock flow (``make flow``)
     - 0.3
     - 2.3
   * - slowest calibrate run (ff_cold)
     - 2.3
     - 25.7
   * - slowest fault rerun (``gate_stopper_width`` at ff_cold, started at 28.4)
     - 25.7
     - 31.1

The calibrate runs start first, since signoff starts the runs in the order
of the rows and the locked rows come first. Every other bench of the
configuration ran beside them on the other four cores and had ended 4.7
minutes before the last calibrate run, so the faults, which signoff runs
after the rows, set the rest of the path.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs in the run on 1a61cfd,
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
     - 19.9, 18.3, 20.4, 23.4
     - 82.0
     - 84
   * - model
     - four corners
     - 3.7 to 4.3
     - 15.7
     - 21, with model_q50k
   * - model_q50k
     - four corners
     - 1.1 to 1.2
     - 4.7
     -
   * - wakeup
     - four corners
     - 3.2 to 3.6
     - 13.2
     - 33, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.2 to 2.4
     - 9.2
     -
   * - spurious
     - four corners
     - 1.4 to 1.5
     - 5.7
     -
   * - powerdown
     - ff_cold at 85 C
     - 4.4
     - 4.4
     -
   * - bypass
     - four corners
     - 1.4 to 1.5
     - 5.8
     - 7
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 0.6 to 0.8
     - 9.0
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.4, 0.07
     - 4.9
     - 5
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.2, under 0.02, 2.2
     - 2.5
     - 3
   * - faults
     - gate_stopper_width, replica_finger_width, offset_resistor and fsm_early_freeze reruns
     - 2.0 to 2.8, 1.4, 0.6 to 0.9, 0.2
     - 18.2
     - 19
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - 3.1, by difference
     - 8

In this run every bench is inside its share, calibrate by 2.0 CPU-minutes
and the faults by 0.8. In the run on 1b778b1 calibrate took 87.3 against its
84 and the faults 18.5. The four fault reruns took 9.6 minutes (``spurious`` with the gate
stopper too small, which oscillates), 5.6 (``model_q50k``), 2.8
(``detector_threshold_single``) and 0.2 (``fsm_bench``). The drawn core's own
run, ``signoff run signoff/core.toml``, took under 20 seconds, its layout
fault included. In the run on 5d8acd2, still by Gear, ``bypass`` took 6.9
minutes and calibrate 76.9.

3 Earlier runs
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
