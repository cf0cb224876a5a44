======================
Aurvex bench run times
======================

1 Wall times
============

The table gives the wall time in minutes of every bench run in the
clean-clone run of ``.ci/run`` on commit 9a17530, on eight cores, with
every analog block simulated from its schematic. Each time is taken from
the run folder, as the time between the command file written at the start
of the run and the last write of its log. No other simulation shared the
machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Sum (min)
   * - calibrate
     - 26.9
     - 25.1
     - 26.6
     - 31.1
     - 109.7
   * - model
     - 7.0
     - 6.5
     - 6.5
     - 7.2
     - 27.2
   * - model_q50k
     - 1.7
     - 1.6
     - 1.7
     - 1.7
     - 6.7
   * - startup
     - 6.5
     - 6.0
     - 6.9
     - 7.1
     - 26.4
   * - wakeup
     - 5.8
     - 5.3
     - 5.6
     - 5.8
     - 22.5
   * - detector_threshold
     - 4.5
     - 3.8
     - 5.3
     - 6.3
     - 20.0
   * - spurious
     - 3.7
     - 3.6
     - 3.5
     - 3.2
     - 13.9
   * - bypass
     - 2.4
     - 2.2
     - 2.4
     - 3.0
     - 9.9
   * - powerdown
     -
     -
     -
     - 7.7 (85 C)
     - 7.7
   * - negres
     - under 10 s
     - under 10 s
     - under 10 s
     - under 10 s
     - 0.1

The mismatch benches ran at tt only, ten samples each: the single-code
threshold deck 0.7 to 0.9 minutes a sample (7.4 minutes), the squarer duty
deck about 0.5 minutes (5.1 minutes) and the comparator offset deck about
6 seconds (0.6 minutes). The logic benches simulate no corner: fsm_bench
took 0.2 minutes, fsm_reset under 10 seconds and fsm_flow 2.5 minutes on
two cores. The specification items of ``signoff/aurvex.toml`` took 33
minutes (1991 s) in all and the three planted faults of that configuration
11 minutes (644 s). The drawn core's own run, ``signoff run
signoff/core.toml``, took under a minute, and the whole of ``.ci/run`` took
47 minutes against a 30-minute aim.

2 Budget
========

The bench runs took about 262 CPU-minutes against a budget of 200. The
model benches took 33.9 CPU-minutes against their 40, and the logic benches
about 8 against their share of 20. The calibrate bench is still the one
over its share, 110 CPU-minutes against 60, because one whole-circuit run
of 121 us needs about 300,000 time points. The planted faults rerun the
detector-threshold and model_q50k benches at every corner on top of this.

On the extracted core the whole-circuit runs take about twice as long (the
startup bench at tt took 842 s against 457 s, the two runs side by side), and the first clean-clone run on the extracted core
stopped calibrate at its 90-minute limit at every corner, so the
whole-circuit benches simulate the core's schematic, as
``signoff/pending`` lists.
