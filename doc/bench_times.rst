======================
Aurvex bench run times
======================

1 Wall times
============

The table gives the wall time of every bench run in one run of ``.ci/run``
on a clean clone, on eight cores with up to eight ngspice runs side by side.
Each time is taken from the run folder, as the time between the command file
written at the start of the run and the last write of its log. The negres
runs are AC sweeps that finish within seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - calibrate
     - 24.5 min
     - 21.8 min
     - 23.1 min
     - 28.8 min
   * - detector_threshold
     - 24.4 min
     - 17.6 min
     - 29.5 min
     - over 30 min, stopped
   * - bypass
     - 12.8 min
     - 11.9 min
     - 13.2 min
     - 13.7 min
   * - startup
     - 6.2 min
     - 5.8 min
     - 5.7 min
     - 6.4 min
   * - spurious
     - 2.8 min
     - 2.8 min
     - 2.8 min
     - 2.9 min
   * - powerdown
     -
     -
     -
     - 6.4 min (85 C)
   * - negres
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s

The whole ``.ci/run`` took 43 minutes. The detector-threshold run at
ff_cold passed its 30-minute limit in that run, so the bench now stops at
20 us instead of 40 us (the last trip is at 14.1 us) and has a 45-minute
limit.
