======================
Aurvex bench run times
======================

1 Wall times
============

The table gives the wall time of every bench run in the first clean-clone
run of ``.ci/run`` on this circuit, on eight cores, with the core simulated
from its extracted layout. Each time is taken from the run folder, as the
time between the command file written at the start of the run and the last
write of its log. For about the first 30 minutes a corner-crossing run
shared the machine, so up to 16 ngspice runs shared the eight cores, and
the times are longer than the benches need alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Sum
   * - calibrate
     - stopped at 90 min
     - stopped at 90 min
     - stopped at 90 min
     - stopped at 90 min
     - over 360 min
   * - startup
     - 21.6 min
     - 20.8 min
     - 22.0 min
     - 25.9 min
     - 90.3 min
   * - spurious
     - 15.8 min
     - 15.0 min
     - 15.8 min
     - 13.1 min
     - 59.7 min
   * - bypass
     - 11.3 min
     - 11.2 min
     - 12.0 min
     - 7.8 min
     - 42.3 min
   * - detector_threshold
     - stopped at 15 min
     - stopped at 15 min
     - stopped at 15 min
     - stopped at 15 min
     - over 60 min
   * - powerdown
     -
     -
     -
     - 14.5 min (85 C)
     - 14.5 min
   * - wakeup
     - 4.4 min
     - 1.3 min
     - 1.3 min
     - 4.1 min
     - 11.2 min
   * - negres
     - under 10 s
     - under 10 s
     - under 10 s
     - under 10 s
     - 0.2 min

The mismatch benches ran at tt only, ten samples each: the single-code
threshold deck 1.6 to 2.3 minutes a sample (19.5 minutes), the squarer duty
deck 0.5 to 0.7 minutes (6.4 minutes) and the comparator offset deck about
6 seconds (0.9 minutes). The wake-up runs at ss_hot and ss_cold stopped
early with a time step too small, before the deck was changed to backward
Euler, so their times are short. The drawn core's own run,
``signoff run signoff/core.toml``, took under a minute.

2 Budget
========

The bench runs took over 650 minutes in all on the extracted core against a
budget of 200 CPU-minutes, and the run was stopped by its own time limits, so the
whole-circuit benches of ``signoff/aurvex.toml`` simulate the core's
schematic again. On the schematic, the earlier clean-clone CI run took 23
to 27 minutes a corner for calibrate, and the benches changed since then
took at tt, each alone or with a few other runs on the machine: bypass 1.9
minutes (from 12), wakeup about 3 minutes, the single-code threshold deck
about 1.3 minutes a sample and the three-code threshold deck 3.5 to 4
minutes. The calibrate bench is still over its share of 60 CPU-minutes
(about 95 on the schematic), because one whole-circuit run of 121 us needs
about 300,000 time points. The times of the clean-clone run on the
schematic core are not recorded here, because that run had not finished
when this document was written.
