=========================
Aurvex corner crossings
=========================

1 Corners
=========

The shortest bench of each block was run once at the crossings of the
specification's ranges by ``signoff run crossings/aurvex_crossings.toml``,
the command of ``make crossings``. That configuration lies outside
``signoff/``, so CI does not run it. The core is simulated from its
extraction with parallel fingers merged (``make pex``), as in the benches
of ``signoff/aurvex.toml``, and the detector, comparator and squarer from
their schematics. The wake-up bench simulates the search logic as routed by
the flow, fill included (``make flow``). The corners are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ss_cold_typ
     - ss
     - typical
     - 1.08 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - 85 C
   * - ff_wcs
     - ff
     - wcs
     - 1.32 V
     - -40 C

The negative resistance was taken at both ends of the temperature range at
each corner, because the supply alone does not decide its worst case.

2 Results
=========

The figures below come from one run of ``signoff run
crossings/aurvex_crossings.toml -j 2 --out build/limits/crossings`` on
commit b99b355, which ended in SIGNOFF PASS with 9 of 9 specification
items met. They are judged against the same limits as the rows of
``signoff/aurvex.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Negative resistance at -40 C (ohm)
     - 250 min
     - 484
     - 475
     - 480
     - 487
   * - Negative resistance at 85 C (ohm)
     - 250 min
     - 409
     - 399
     - 406
     - 408
   * - XIN peak-to-peak, motional arm removed (mV)
     - 10 max
     - 0.62
     - 0.0055
     - 0.0050
     - 0.73
   * - Enable to XIN at 0.7 V peak-to-peak (us)
     - 12 max
     - 7.38
     - 10.71
     - 9.15
     - 7.20
   * - Enable to CLK_OUT at crystal frequency (us)
     - 15 max
     - 1.85
     - 2.28
     - 1.80
     - 1.43
   * - Detector threshold at code 32, XIN peak-to-peak (V)
     - 0.47 to 0.67
     - 0.594
     - 0.509
     - 0.531
     - 0.629
   * - Squarer duty cycle at 0.4 V peak-to-peak (%)
     - 45 to 55
     - 51.4
     - 51.0
     - 51.1
     - 51.3
   * - Squarer duty cycle at 0.7 V peak-to-peak (%)
     - 45 to 55
     - 51.1
     - 50.8
     - 50.9
     - 51.1
   * - VDDL settling after PD falls (ns)
     - 250 max
     - 16.0
     - 10.5
     - 16.0
     - 8.2
   * - Wake-up errors
     - 0
     - 0
     - 0
     - 0
     - 0

Every figure met its limit. The smallest margin is the start-up time at
ff_hot_low, 10.71 us against 12 us, the corner that also gives the lowest
negative resistance of the crossings (399 ohm at 85 C). The stability
figures are larger than in the earlier run because that bench now
integrates by the trapezoidal method, which does not damp what is left of
the bias settling (Aurvex design failures and fixes, section 5.2), and they
stay under 0.8 mV. The wake-up figures now come from the routed logic and
are 0.6 to 1.4 ns longer than the earlier figures on the synthesised
netlists.

3 Failures
==========

No run of this record stopped, timed out or gave no figure. The earlier
record of the crossings, on the synthesised search logic and the unmerged
extraction, needed the wake-up deck to be changed after it stopped with a
time step too small at both ss corners (Aurvex design failures and fixes,
section 1.12), and a second startup run at ff_wcs after the first passed
its time limit on a crowded machine. Its figures are replaced by those
above.

The run shared the machine with other simulations and took 1,074 s for its
specification group on two cores, about 29 CPU-minutes of ngspice in all.
``make crossings`` runs the same configuration with signoff's default
cores and output folder.
