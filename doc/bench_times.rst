======================
Aurvex bench run times
======================

1 Whole run
===========

The clean-clone run of ``.ci/run`` on commit 5d8acd2, on eight cores with
an empty HOME, took 28.8 minutes of wall time and 168.3 CPU-minutes (9,984 s
user and 114 s system time of the whole run, from ``/usr/bin/time``). It gave
SIGNOFF PASS for ``signoff/core.toml`` and ``signoff/aurvex.toml``, with 31 of
31 specification items and 4 of 4 faults of the oscillator and the one fault
of the drawn core. The budget is 190 CPU-minutes, so that the same run lands
inside CI's two hours on a two-core machine. Every bench simulated the drawn
core from its extraction (45 MOSFETs after parallel fingers were merged), the
search logic as routed in the wake-up and power-down benches, and the other
analog blocks from their schematics. No other simulation shared the machine.

The critical path on eight cores is given below, in minutes from the start
of the run.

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
     - 2.2
   * - slowest calibrate run (ff_cold)
     - 2.2
     - 23.8
   * - slowest fault rerun (``gate_stopper_width``)
     - 23.8
     - 28.7

The calibrate runs start first, since signoff starts the runs in the order
of the rows and the locked rows come first. Every other bench of the
configuration ran beside them on the other four cores and had ended 3.7
minutes before the last calibrate run, so the faults, which signoff runs
after the rows, set the rest of the path.

2 Benches against their shares
==============================

The table gives each bench's time over all its runs against its share of the
190 CPU-minutes. Each time is the wall time of single-thread ngspice runs,
taken from the run folder as the time between the first command file written
at the start of the run and the last write of its logs, and summed over the
runs. The last row is found by difference from the whole run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Sum (min)
     - Share (CPU-min)
   * - calibrate
     - tt, ss_hot, ss_cold, ff_cold
     - 18.9, 17.3, 19.1, 21.6
     - 76.9
     - 80
   * - model
     - four corners
     - 3.5 to 4.1
     - 15.0
     - 22, with model_q50k
   * - model_q50k
     - four corners
     - 1.2 to 1.3
     - 4.9
     -
   * - wakeup
     - four corners
     - 2.6 to 3.0
     - 11.3
     - 30, with startup, spurious and powerdown
   * - startup
     - four corners
     - 2.1 to 2.2
     - 8.5
     -
   * - spurious
     - four corners
     - 1.4
     - 5.5
     -
   * - powerdown
     - ff_cold at 85 C
     - 4.1
     - 4.1
     -
   * - bypass
     - four corners
     - 1.6 to 1.9
     - 6.9
     - 8
   * - detector_threshold_single
     - four corners and ten samples at tt
     - 0.6 to 0.8
     - 9.1
     - 10
   * - squarer_duty, comparator_offset
     - ten samples each at tt
     - 0.4, 0.06
     - 4.7
     - 6
   * - negres, fsm_bench, fsm_reset, fsm_flow
     - four corners, then one run each
     - under 0.02, 0.2, under 0.02, 2.0
     - 2.2
     - 4
   * - faults
     - gate_stopper_width, replica_finger_width, offset_resistor and fsm_early_freeze reruns
     - 1.9 to 2.7, 1.2, 0.6 to 0.7, 0.2
     - 16.3
     - 20
   * - installs, build, tests, drawn core's sign-off
     - one each
     -
     - 2.9, by difference
     - 10

Every bench is inside its share. The four fault reruns took 8.7 minutes
(``spurious`` with the gate stopper too small, which oscillates), 4.8
(``model_q50k``), 2.6 (``detector_threshold_single``) and 0.2
(``fsm_bench``). The drawn core's own run, ``signoff run
signoff/core.toml``, took 12 seconds, its layout fault included.

After this run the ``bypass`` bench moved to the trapezoidal method (Aurvex
design failures and fixes, section 5.5). Run alone through ``signoff sim``,
it then took 73, 72, 81 and 78 s at tt, ss_hot, ss_cold and ff_cold against
94 s under Gear at tt, so its share is not exceeded.

3 Earlier runs
==============

The clean-clone run on commit aec3c22 took 71 minutes and about 381
CPU-minutes, with calibrate at 132 (28.5 to 37.2 minutes a corner), the
wake-up bench at 81 (3.3 us of the routed logic at a 0.2 ns step), the model
benches at 42, startup at 33 and the three-code threshold bench at 24. The
changes since then are the bit drivers without the enable NAND (71 to 45
MOSFETs in the core), the startup bench at reltol 1e-3 and a 0.2 ns step,
the corner threshold row on the single-code deck, a 1.4 us wake-up record,
a 30 us transistor comparison in the model bench, and the ``spurious``
bench by the trapezoidal method over a 4 us record (Aurvex design failures
and fixes, sections 2.14 to 2.16, 3.5 and 5.2).
