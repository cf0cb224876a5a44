======================
Aurvex bench run times
======================

1 Wall times
============

The table gives the wall time in minutes of every bench run in the
clean-clone run of ``.ci/run`` on commit b0879e5, on eight cores, with the
drawn core simulated from its extraction (parallel fingers merged) and the
other analog blocks from their schematics. Each time is taken from the run
folder, as the time between the command file written at the start of the
run and the last write of its logs. For most of that run, one to three
further ngspice runs (trials of the wake-up bench) shared the machine, so
the times are somewhat longer than the run alone would give. The wake-up
bench of that run simulated the synthesised logic; on the routed netlists,
with its 0.2 ns largest step, it took about 17.5 minutes a corner in design
runs of three corners side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Sum (min)
   * - calibrate
     - 33.2
     - 29.4
     - 33.3
     - 37.6
     - 133.5
   * - model
     - 8.4
     - 8.1
     - 9.0
     - 9.6
     - 35.1
   * - model_q50k
     - 2.0
     - 1.9
     - 2.0
     - 2.1
     - 8.0
   * - startup
     - 7.8
     - 7.2
     - 8.0
     - 9.6
     - 32.6
   * - wakeup
     - 6.4
     - 6.0
     - 5.8
     - 5.8
     - 24.0
   * - detector_threshold
     - 6.5
     - 4.9
     - 6.1
     - 8.0
     - 25.5
   * - spurious
     - 3.5
     - 3.5
     - 3.5
     - 3.1
     - 13.6
   * - bypass
     - 2.9
     - 2.8
     - 3.5
     - 3.3
     - 12.5
   * - powerdown
     -
     -
     -
     - 5.2 (85 C)
     - 5.2
   * - negres
     - under 10 s
     - under 10 s
     - under 10 s
     - under 10 s
     - 0.1

The mismatch benches ran at tt only, ten samples each: the single-code
threshold deck 0.8 to 0.9 minutes a sample (8.5 minutes), the squarer duty
deck about 0.5 minutes (5.1 minutes) and the comparator offset deck about
4 seconds (0.7 minutes). The logic benches simulate no corner: fsm_bench
took 0.3 minutes, fsm_reset under 10 seconds and fsm_flow 3.7 minutes. The
specification items of ``signoff/aurvex.toml`` took 39 minutes (2369 s) in
all and the three planted faults of that configuration 12 minutes (712 s).
The drawn core's own run, ``signoff run signoff/core.toml``, took under a
minute, and the whole of ``.ci/run`` took 54 minutes against a 30-minute
aim.

2 Budget
========

The bench runs took about 308 CPU-minutes against a budget of 200, with
the sharing noted above. The model benches took 43.1 CPU-minutes against
their 40, and the logic benches about 4 against their share of 20. The
calibrate bench is the one far over its share, 134 CPU-minutes against 60,
because one whole-circuit run of 121 us needs about 300,000 time points.
The planted faults rerun the detector-threshold and model_q50k benches at
every corner on top of this.

In the clean-clone run on commit 9a17530, with every analog block from its
schematic and no other simulation on the machine, the bench runs took about
262 CPU-minutes (calibrate 110, model benches 33.9) and the whole of
``.ci/run`` 47 minutes. On Magic's netlist of every finger the whole-circuit
runs took about twice as long as on the schematic (the startup bench at tt
842 s against 457 s, the two runs side by side), and the first clean-clone
run on it stopped calibrate at a 90-minute limit at every corner. On the
merged netlist the startup bench at tt took 628 s against 579 s on the
schematic, again side by side (Aurvex design failures and fixes, section
3.3).
