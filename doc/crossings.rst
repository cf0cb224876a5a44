=========================
Aurvex corner crossings
=========================

1 Corners
=========

The shortest bench of each block was run once at the crossings of the
specification's ranges, with ``make crossings``, which runs
``signoff run crossings/aurvex_crossings.toml``. That configuration lies
outside ``signoff/``, so CI does not run it. The core is simulated from its
extracted layout, the other blocks from their schematics. The corners are
given in the table below.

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

The figures of the one run are given below, against the same limits as the
rows of ``signoff/aurvex.toml``.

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
     - 486
   * - Negative resistance at 85 C (ohm)
     - 250 min
     - 409
     - 399
     - 406
     - 408
   * - XIN peak-to-peak, motional arm removed (mV)
     - 10 max
     - 0.0001
     - 0.0
     - 0.0
     - 0.0061
   * - Enable to XIN at 0.7 V peak-to-peak (us)
     - 12 max
     - 7.36
     - 10.81
     - 9.10
     - 7.28
   * - Enable to CLK_OUT at crystal frequency (us)
     - 15 max
     - 1.85
     - 2.43
     - 1.72
     - 1.47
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
     - 15.4
     - 9.1
     - 14.7
     - 7.4
   * - Wake-up errors
     - 0
     - 0
     - 0
     - 0
     - 0

3 Failures
==========

The wake-up bench first stopped with a time step too small at both corners
with ss devices: at ss_cold_typ at node PD about 5 ns after PD falls, and at
ss_bcs at the release edge 1.5 us after it. The deck now integrates by
backward Euler and takes the settling time as the last time VDDL is more
than 20 mV under VDD (design note 1.12). It was run again at those two
corners with ``signoff sim crossings/aurvex_crossings.toml wakeup --corner
ss_cold_typ,ss_bcs`` and met both rows, and those are the figures given.
The ff_hot_low and ff_wcs figures come from the first deck. All the
wake-up figures here were taken on the synthesised netlists of the search
logic; the bench now simulates the routed netlists and was not run again at
the crossings.

The startup run at ff_wcs passed its 30-minute limit in that run, with
about 16 ngspice runs sharing eight cores, and gave no figure. It was run
again alone with ``signoff sim crossings/aurvex_crossings.toml startup
--corner ff_wcs`` and met both rows.

Every other figure met its limit. The smallest margin is the start-up time
at ff_hot_low, 10.8 us against 12 us, the corner that also gives the
lowest negative resistance of the crossings (399 ohm at 85 C).

The other startup figures were read from each run's waveform file with
``bench/measure.py startup``, because signoff printed no startup row after
the ff_wcs run stopped. The run shared the machine with a CI run, about 16
ngspice runs on eight cores, so its wall times are not a measure of the
benches.
