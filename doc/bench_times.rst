======================
Aurvex bench run times
======================

1 Wall times
============

The table gives the wall time in minutes of every bench run in the
clean-clone run of ``.ci/run`` on commit aec3c22, on eight cores, with the
drawn core simulated from its extraction (parallel fingers merged), the
search logic in the wake-up and power-down benches as routed, and the other
analog blocks from their schematics. Each time is taken from the run
folder, as the time between the command file written at the start of the
run and the last write of its logs. No other simulation shared the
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
     - 32.7
     - 28.5
     - 33.7
     - 37.2
     - 132.1
   * - wakeup
     - 20.5
     - 19.7
     - 20.3
     - 20.3
     - 80.8
   * - model
     - 8.8
     - 8.1
     - 8.3
     - 8.7
     - 33.9
   * - startup
     - 8.5
     - 7.6
     - 7.8
     - 9.4
     - 33.3
   * - model_q50k
     - 2.0
     - 1.9
     - 2.2
     - 2.2
     - 8.3
   * - detector_threshold
     - 5.7
     - 4.6
     - 6.1
     - 7.8
     - 24.2
   * - spurious
     - 3.5
     - 3.6
     - 3.5
     - 4.3
     - 14.9
   * - bypass
     - 2.6
     - 2.5
     - 3.1
     - 3.2
     - 11.4
   * - powerdown
     -
     -
     -
     - 6.0 (85 C)
     - 6.0
   * - negres
     - under 10 s
     - under 10 s
     - under 10 s
     - under 10 s
     - 0.1

The mismatch benches ran at tt only, ten samples each: the single-code
threshold deck 0.7 to 1.0 minutes a sample (8.8 minutes), the squarer duty
deck about 0.5 minutes (4.8 minutes) and the comparator offset deck about
4 seconds (0.6 minutes). The logic benches simulate no corner: fsm_bench
took 0.2 minutes, fsm_reset under 10 seconds and fsm_flow 2.4 minutes. The
specification items of ``signoff/aurvex.toml`` took 52 minutes (3123 s) in
all and the three planted faults of that configuration 12 minutes (720 s).
The drawn core's own run, ``signoff run signoff/core.toml``, took under a
minute, and the whole of ``.ci/run`` took 71 minutes against a 30-minute
aim. The wake-up runs started only after the calibrate runs of the
configuration's order had begun to finish, so they added about 15 minutes
of wall time.

2 Budget
========

The bench runs took about 362 CPU-minutes against a budget of 200. The
model benches took 42.2 CPU-minutes against their 40, and the logic benches
about 3 against their share of 20. Two benches are far over their share:
calibrate, 132 CPU-minutes against 60, because one whole-circuit run of
121 us needs about 300,000 time points, and the wake-up bench on the routed
netlists, 81 CPU-minutes, because its largest step is 0.2 ns (Aurvex design
failures and fixes, section 4.8). The planted faults rerun the
detector-threshold and model_q50k benches at every corner on top of this.

In the clean-clone run on commit 9a17530, with every analog block from its
schematic and the wake-up bench on the synthesised logic, the bench runs
took about 262 CPU-minutes (calibrate 110, wake-up 22.5, model benches
33.9) and the whole of ``.ci/run`` 47 minutes. On Magic's netlist of every
finger the whole-circuit runs took about twice as long as on the schematic
(the startup bench at tt 842 s against 457 s, the two runs side by side),
and the first clean-clone run on it stopped calibrate at a 90-minute limit
at every corner. On the merged netlist the startup bench at tt took 628 s
against 579 s on the schematic, again side by side (Aurvex design failures
and fixes, section 3.3).
