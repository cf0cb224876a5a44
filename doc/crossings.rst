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
commit a38c599, with the cascoded core from its extraction, which ended in
SIGNOFF PASS with 9 of 9 specification items met. They are judged against
the same limits as the rows of ``signoff/aurvex.toml``. The core's three
benches were run again on the core with the XOUT level servo and its loop
zero, one ``signoff sim crossings/aurvex_crossings.toml BENCH -j 3`` for
each of negres, startup and spurious on commit 64462f9, and their figures
stand in the rows marked as such. The detector, squarer and wake-up rows
were not run again on the servoed core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Negative resistance at -40 C (ohm), servoed core
     - 250 min
     - 628
     - 623
     - 621
     - 646
   * - Negative resistance at 85 C (ohm), servoed core
     - 250 min
     - 528
     - 515
     - 519
     - 537
   * - XIN peak-to-peak, motional arm removed (mV), servoed core
     - 10 max
     - 0.179
     - 0
     - 0.001
     - 0.0013
   * - Enable to XIN at 0.7 V peak-to-peak (us), servoed core
     - 12 max
     - 6.38
     - 8.69
     - 6.70
     - 4.88
   * - Enable to CLK_OUT, every later period within 5 % of 40 ns, full code (us), servoed core
     - 15 max
     - 1.59
     - 1.68
     - 0.89
     - 0.78
   * - Detector threshold at code 32, XIN peak-to-peak (V)
     - 0.47 to 0.67
     - 0.586
     - 0.506
     - 0.527
     - 0.619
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
     - 15.7
     - 10.5
     - 16.0
     - 8.1
   * - Wake-up errors
     - 0
     - 0
     - 0
     - 0
     - 0

Every figure met its limit, and the negative resistance holds the 500 ohm
stretch figure at every crossing, smallest at ff_hot_low and 85 C
(515 ohm). The earlier core without the cascode gave 399 to 487 ohm at the
same crossings and 10.71 us of start-up at ff_hot_low (run of
``make crossings`` on commit b99b355). The smallest margin is still the
start-up time at ff_hot_low, now 8.69 us against 12 us.

2.1 Calibration at the fast, hot, low-supply crossing
-----------------------------------------------------

The calibrate bench was run once at ff, 1.08 V and 85 C with bcs passives
(``signoff sim signoff/aurvex.toml calibrate --corner ff_cold --at
vdd=1.08 --at temp=85`` on commit 64462f9, outside CI), with the core and
its XOUT level servo from its extraction and the other analog blocks from
their schematics. The bench generator's IREF mirror sinks about 11.2 uA at
this crossing. XOUT's cycle mean and XIN's swing after READY were read
from the run's waveforms with ``bench/measure.py``. The figures are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, 1.08 V, 85 C
   * - Frozen code
     -
     - 20
   * - XIN peak-to-peak 120 us after enable (V)
     - 0.4 to 0.7
     - 0.488
   * - Crystal drive (uW)
     - 100 max
     - 20.5
   * - Peak crystal drive over four cycles (uW)
     - 100 max
     - 42.8
   * - Output duty cycle (%)
     - 45 to 55
     - 51.2
   * - Code frozen after enable (us)
     - 70 max
     - 60.6
   * - CLK_OUT frequency (MHz)
     - 24.9 to 25.1
     - 24.960
   * - Supply current (mA)
     -
     - 0.300
   * - DAC headroom at the top of XOUT from the start of the swing (V)
     - 0.15 min
     - 0.158
   * - DAC headroom over the last microsecond (V)
     -
     - 0.271
   * - XOUT lowest point from 100 us after enable (V)
     - 0.3 min
     - 0.369
   * - XIN peak-to-peak from READY to 120 us (V)
     -
     - 0.487 to 0.514
   * - XOUT's cycle mean from READY to 120 us, peak-to-peak (mV)
     -
     - 27

Every figure meets its limit. After READY the servo settles within about
10 us, and XOUT's crest stays 0.26 V under VDD. The servo bench holds the
same crossing as a row at code 29, which carries 290 uA from 10 uA of IREF
against the 224 uA of code 20 here (``servo_ripple_crossing``, 4.5 mV of
ripple in the clean-clone run of ``.ci/run`` on commit 6320bb1).

3 Failures
==========

No run of this record stopped, timed out or gave no figure. An older
record of the crossings, on the synthesised search logic and the unmerged
extraction, needed the wake-up deck to be changed after it stopped with a
time step too small at both ss corners (Aurvex design failures and fixes,
section 1.12), and a second startup run at ff_wcs after the first passed
its time limit on a crowded machine. Its figures are replaced by those
above.

The run shared the machine with other simulations and took 1,022 s for its
specification group on two cores.
``make crossings`` runs the same configuration with signoff's default
cores and output folder.
