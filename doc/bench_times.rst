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
     - 22.9 min
     - 20.5 min
     - 21.7 min
     - 27.2 min
   * - detector_threshold
     - 9.4 min
     - 7.0 min
     - 10.8 min
     - 12.2 min
   * - bypass
     - 12.1 min
     - 10.9 min
     - 12.3 min
     - 13.1 min
   * - startup
     - 5.6 min
     - 5.2 min
     - 5.4 min
     - 6.2 min
   * - spurious
     - 2.5 min
     - 2.5 min
     - 2.5 min
     - 2.3 min
   * - powerdown
     -
     -
     -
     - 5.5 min (85 C)
   * - negres
     - under 1 s
     - under 1 s
     - under 1 s
     - under 1 s

The whole ``.ci/run`` took 34 minutes. An earlier run, with the
detector-threshold bench running to 40 us, took 43 minutes and stopped that
bench at ff_cold at its 30-minute limit. The bench now stops at 20 us (the
last trip is at 14.1 us) and has a 45-minute limit.
