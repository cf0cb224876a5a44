=================================
Aurvex 25 MHz crystal oscillator
=================================

1 Description
=============

Aurvex is a 25 MHz Pierce crystal oscillator IP on IHP SG13G2 for the
reference clock of an Ethernet or optical-link PHY. It runs on the 1.2 V
MOS devices from 1.08 to 1.32 V over -40 to 85 C. A cascoded common-source
NMOS amplifier, biased through an rhigh feedback resistor, drives the
crystal, and a six-bit binary-weighted PMOS current DAC sets its bias current and
with it the transconductance. The drive is set once after each enable edge.
The DAC starts at full code for a fast start, then a search FSM resolves
the code MSB first against an AC-coupled peak detector and a comparator,
and freezes it. No amplitude loop runs afterwards. A self-biased squaring
buffer turns XIN into CLK_OUT. Power-down and an ATE bypass, which passes a
tester clock forced on XIN, are pins.

The IP contains the blocks listed below. The currents are the typical
budgets after calibration.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Current at tt
   * - core
     - NMOS common-source amplifier with an NMOS cascode and the cascode's replica bias, rppd gate stopper of about 150 ohm, rhigh feedback resistor, XOUT level servo below code 32 (a sink from XIN with its gate AC-coupled to XIN, an error amplifier on half of XOUT against 0.26 VDD, with a zero in its loop), a 4 uA sink that lifts XOUT above XIN at codes 32 and up, thick-oxide power-down clamp, six-bit PMOS current DAC with its IREF mirror and bit drivers
     - 0.26 mA
   * - detector
     - cmim coupling from XIN, NMOS source-follower peak detector with cmim hold capacitor, replica follower behind an rhigh-cmim low-pass, IOFS in an rppd offset resistor
     - 0.04 mA
   * - comparator
     - five-transistor OTA with a PMOS input pair, then an inverter
     - 0.02 mA
   * - squarer
     - cmim coupling, NOR stage self-biased by rhigh, second NOR stage and sizing chain
     - 0.15 mA
   * - search logic
     - search FSM on a switched supply VDDL behind a PMOS header, always-on release and output isolation
     - a few uA

The core is drawn and measures 72.3 by 394.6 um (28,519 um2). It has zero
DRC errors and an LVS match in ``signoff run signoff/core.toml``. The other
blocks are schematics.

2 Ports
=======

The IP has the ports listed below. Digital pins swing between VSS and VDD.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - XIN
     - analog
     - crystal, amplifier gate through the gate stopper, detector and squarer input, tester clock in bypass
   * - XOUT
     - analog
     - crystal, amplifier drain and DAC output
   * - IREF
     - analog
     - DAC reference, 10 uA sunk by the bias generator
   * - IOFS
     - analog
     - detector offset current, 10 uA sourced by the bias generator
   * - CLK
     - input
     - 2 MHz search clock, free-running
   * - RESET_N
     - input
     - search reset, asserted low, asynchronous, core at code 32 while low
   * - PD
     - input
     - power-down when high, its falling edge is the enable edge
   * - BYPASS
     - input
     - amplifier, DAC and detector off, CLK_OUT follows XIN, search held in reset
   * - WAIT[3:0]
     - input
     - search time base N = 2^(WAIT+2) CLK cycles, WAIT 2 for a Q 400 crystal at the 2 MHz CLK (section 3.4)
   * - CLK_OUT
     - output
     - 25 MHz clock
   * - READY
     - output
     - code frozen, or bypass, low in power-down
   * - CODE[5:0]
     - output
     - frozen code, for test, low in power-down, 32 while RESET_N is low

3 Operation
===========

3.1 Modes
---------

The mode is set by PD, BYPASS and RESET_N as given below. RESET_N low
holds the search in reset in every mode, and with PD low it also forces
CODE[4:0] low, so the core runs at code 32.

.. list-table::
   :header-rows: 1

   * - PD
     - BYPASS
     - RESET_N
     - Mode
     - CLK_OUT
     - READY
     - CODE[5:0]
   * - 1
     - x
     - x
     - power-down
     - low
     - low
     - 0
   * - 0
     - 0
     - 1
     - oscillator, search then frozen code
     - XIN squared
     - high once frozen
     - 63 from the enable edge, then the search, then the frozen code
   * - 0
     - 0
     - 0
     - oscillator held at code 32, search in reset
     - XIN squared
     - low
     - 32
   * - 0
     - 1
     - 1
     - x
     - bypass
     - follows the tester clock on XIN
     - high
     - 63, DAC off
   * - 0
     - 1
     - 0
     - bypass
     - follows the tester clock on XIN
     - high
     - 32, DAC off

The search waits at full code while it is held in reset, and a core left
running there would drive the crystal past its 100 uW rating (the FSM
bench's settled swings from the model's drive table at tt, section 5.3, are
1.205 V peak-to-peak at code 63 and 0.786 V at code 32). While RESET_N is
low with PD low, the always-on part therefore holds CODE[4:0] low, and the
core runs at code 32. Full code returns as soon as RESET_N rises, and the
search then starts after the release synchroniser, as it does after an
enable edge. The settled drive in this state is given below. It comes from the held-reset
bench (Q 400, 10 pF load, RESET_N and PD low for the whole run, the bias
generator started 1 us into the run, the code set by the search logic
itself), with the core simulated from its extracted layout (capacitance
only) and the other blocks from their schematics. The cold corners give
the largest drive at a fixed code, so the ``held_reset_drive`` row holds it
to 100 uW at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled drive (uW)
     - XIN peak-to-peak (V)
     - Largest drive over four cycles (uW)
     - Settled drive, earlier core (uW)
   * - tt
     - 38.6
     - 0.665
     - 38.7
     - 43.4
   * - ss_hot
     - 37.6
     - 0.657
     - 37.6
     - 41.0
   * - ss_cold
     - 44.5
     - 0.716
     - 44.5
     - 48.7
   * - ff_cold
     - 40.4
     - 0.676
     - 40.4
     - 46.5

The settled drive is read over the last microsecond of a 30 us record, and
the bench fails unless it lies within 1% of the microsecond before. The
largest drive over any four crystal cycles is taken from the start of the
bias to the end of the record. At every corner it lies in the last four
cycles of the record, because the drive rises to its settled value without
overshoot, so the two agree. The figures of the cascoded core come from
``signoff sim signoff/aurvex.toml held_reset --corner
tt,ss_hot,ss_cold,ff_cold`` on commit 6ef8415, at the calibrate bench's
step tolerance. Those of the earlier core, without the cascode, come from
one run for each corner on commit 2e8ffab at trtol 1.

The full-scale current of the DAC is bounded by the larger of the search's
peak drive and this held-reset drive. The larger is the search's peak at
every corner (section 5.1), so a stronger full code must keep that peak at
or under 100 uW. The cascoded core keeps the full-scale current of the
earlier core.

3.2 Enable and start-up
-----------------------

The falling edge of PD is the enable edge. The PHY's bias generator shares
PD, so IREF and IOFS start with it. The PMOS header raises the search
logic's supply VDDL within 250 ns, and the always-on part releases the
search after VDDL is up and two CLK edges have passed. The release then
passes a two-flop synchroniser on the free-running CLK. The DAC starts at
full code (63, 0.63 mA), and XIN must pass 0.7 V peak-to-peak within 12 us
of the enable edge. Every enable edge restarts the whole sequence from full
code.

Hold PD high, or RESET_N low, until VDD is up. The search starts only from
the enable edge or from RESET_N rising, and after a supply ramp with PD low
and RESET_N high the state of the search logic is undefined.

The start-up of XIN at full code is shown below at the four corners, as its
range over each 40 ns cycle, with the time at which it reaches 0.7 V
peak-to-peak marked. The curves come from the startup runs of the
clean-clone run of ``.ci/run`` on commit 48c2544 (cascoded core), plotted
by ``make datasheet-plots RUN=build/signoff/aurvex``, with the core
simulated from its extracted layout (capacitance only) and the other blocks
from their schematics.

.. image:: img/startup_corners.png
   :width: 600

The comparator reads a false high just after the enable edge, while the
detector's coupling and bias settle, and it comes as two short pulses. To
keep it from ending the full-code phase, that phase ends only on two
synchronised comparator samples in a row that read above the threshold.
The release takes the second CLK rising edge after PD falls at the
earliest, and the clock gate passes the third, so with CLK at 2 MHz the two
samples come at least 1.0 and 1.5 us after the enable edge. The end of the
false high is the last fall of the comparator output within 3 us of the
enable edge. The margin, the earliest second sample less that end, must be
at least 0.25 us, half a CLK period (``first_trip_margin``). The figures are given
below, from the same startup bench at full code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - End of the false high after enable (us)
     -
     - 0.608
     - 0.165
     - 0.810
     - 0.540
   * - Margin of the two-sample rule (us)
     - 0.25 min
     - 0.892
     - 1.335
     - 0.690
     - 0.960

The figures come from the startup bench of the clean-clone run of
``.ci/run`` on commit 48c2544, with the cascoded core simulated from its
extracted layout (capacitance only) and the other blocks from their
schematics. The margin is smallest at ss_cold, where the false high lasts
longest. On the earlier core the false high ended 0.546 to 0.940 us after
the enable edge and the margin was 0.560 to 0.954 us (``signoff sim
signoff/aurvex.toml startup`` on commit 2e8ffab).

3.3 Search
----------

The detector compares the peak of XIN against a replica of its rest level
plus the drop of IOFS in the offset resistor, and the comparator tells the
FSM whether XIN lies above the threshold of 0.58 V peak-to-peak at tt. The
FSM resolves the code MSB first. A trial bit stays set when XIN is below
the threshold and is cleared when XIN is above it.

The full-code phase ends at the comparator's first trip, once it has been
read high on two synchronised samples in a row. The comparator reads a
false high after the enable edge that ends 0.17 to 0.81 us after PD falls,
while the first synchronised sample can come 1.02 us after PD falls, so one
sample is not taken as a trip. Full code ends two CLK edges after the
second sample, 1.5 to 2 us after the comparator first reads high. A slow
crystal is therefore never judged before it has started, and a crystal
whose swing never reaches the threshold holds full code with READY low
until the next enable edge.

The crystal envelope settles more slowly after a large step, so the trials
that follow are tapered by bit in units of N = 2^(WAIT+2) CLK cycles, as
given below.

.. list-table::
   :header-rows: 1

   * - Phase
     - Wait
     - At N = 16
   * - full code
     - until two high samples in a row
     - 6.1 to 8.1 us after the enable edge on transistors
   * - bit 5, trial code 32
     - 0.5 N
     - 8 cycles
   * - bit 4
     - 2 N
     - 32 cycles
   * - bit 3
     - 1.5 N
     - 24 cycles
   * - bits 2 and 1
     - N each
     - 16 cycles each
   * - bit 0
     - 0.5 N
     - 8 cycles
   * - all trials
     - 6.5 N
     - 104 cycles, 52 us

The calibration at tt is shown below. It comes from the calibrate bench (Q
400, WAIT 2, enable edge at 1 us) in the clean-clone run of ``.ci/run`` on
commit 48c2544, plotted by ``make datasheet-plots
RUN=build/signoff/aurvex``, with the cascoded core simulated from its
extracted layout (capacitance only) and the other blocks from their
schematics. At tt full code ends 6.6 us after the enable edge, two samples
after XIN passes the threshold, and the crystal drive peaks there at 59.1
uW, against 28.2 uW after the freeze and the crystal's rating of 100 uW.
Full code ends 6.1 to 8.1 us after the enable edge at the four corners, and
the search peaks at 58.8 to 69.3 uW (section 5.1), against 8.1 to 10.6 us
and 53.3 to 61.7 uW on the earlier core. On the earlier search, which held
full code for at least 1.5 N, XIN grew to 1.02 V peak-to-peak before the
first trial and the drive peaked at 73.7 to 87.7 uW. The supply current is
drawn as its mean over each cycle.

.. image:: img/calibrate_tt.png
   :width: 600

The range that the search resolves was found around the model at tt, with
the envelope of the bench crystal settling with tau0 = 2 Lm / R1 (5.2 us at
Q 400, 0.637 ms at Q 50,000) toward the settled swing of each code from the
drive table of the extracted core. A target code t places the threshold
midway between the settled swings of codes t and t + 1, and the search
lands when the settled swing of the frozen code lies within -0.085 to
+0.03 V of the threshold. Codes 1 and 2 do not start the crystal at tt. The
targets that land and miss at each WAIT are listed below, from the model
on the drive table of the cascoded core (the FSM bench of the clean-clone
run of ``.ci/run`` on commit 48c2544).

.. list-table::
   :header-rows: 1

   * - WAIT
     - Crystal
     - Targets that land
     - Targets that miss
     - Error (V)
   * - 1
     - Q 400
     - 1 to 3, 7 to 9, 11, 13 to 23, 25 to 37, 51, 52, 54, 55, 57 to 62
     - 4 to 6, 10, 12, 24, 38 to 50, 53, 56
     - -0.2425 to +0.0384
   * - 2
     - Q 400
     - 1 to 3, 5 to 37, 41 to 62
     - 4, 38 to 40
     - -0.1390 to +0.0195
   * - 3
     - Q 400
     - 1 to 62
     - none
     - -0.0548 to -0.0036
   * - 9
     - Q 50,000
     - 3, 8, 16, 19, 20, 24, 32, 48, 62 (the targets run)
     - none
     - -0.0548 to +0.0048

Targets 30 to 40 freeze at code 31 at WAIT 2, and targets 31 to 33 at
WAIT 3, because the bit-5 trial is judged 0.5 N after the fall from full
code, while the envelope still lies above thresholds of up to 0.81 V at
WAIT 2. Targets 38 to 40 lie outside the window. Full code now ends near
the threshold instead of after 1.5 N at its higher swing, so the envelope
has less to fall before that trial. At WAIT 1, N is shorter than tau0 of a
Q 400 crystal, and target 24 of the calibrated range misses.

3.4 Freeze
----------

The code freezes 6.5 N after full code ends, so the freeze time is the
first trip plus two synchronised samples plus 6.5 N. At N = 16 and a 2 MHz
CLK the trials take 104 cycles or 52 us, and with the specified crystal at
WAIT 2 the code freezes 58.1 to 60.1 us after the enable edge at the four
corners (section 3.3). The 70 us freeze limit
holds while full code ends within 18 us of the enable edge, which sets the
load range of section 6.3 (up to 18 pF at tt and 16 pF at ss_hot). READY
is then asserted, CODE[5:0] shows the frozen code, and
the search clock is gated off. The calibrated XIN swing must lie in 0.4 to
0.7 V peak-to-peak, and the frozen codes lie between 16 and 20 at the four
corners on the extracted core (section 5.1). A crystal of Q 50,000 needs a
longer time base (WAIT = 9, N = 2048), and the model at tt freezes it after
7.445 ms (section 5.2). A crystal that never trips holds full code with READY
low, however long the wait.

The frozen code is resolved to within the landing window for targets 1 to
3, 5 to 37 and 41 to 62 at WAIT 2, and 1 to 62 at WAIT 3, at tt with the
Q 400 bench crystal (section 3.3). Both ranges hold the calibrated codes of
every corner. At WAIT 1 the resolved targets are broken up and miss code
24, so WAIT 1 does not resolve the calibrated range of a Q 400 crystal and
WAIT 2 is needed. At WAIT 3 the trials alone take 104 us, so the code
freezes after the 70 us limit. The nine targets run at WAIT 9 with the Q 50,000
crystal all land.

3.5 Bypass
----------

With BYPASS high the amplifier, the DAC and the detector are off and the
search is held in reset. A tester clock forced on XIN reaches CLK_OUT
through a DC path that bypasses the coupling capacitor, so CLK_OUT follows
a stopped clock too. READY is high.

3.6 Power-down
--------------

With PD high XIN is held at VSS, the DAC gates are pulled to VDD and the
bias branches are open. The self-biased squarer stage holds its output at
the rail of its input, so its feedback resistor carries no current. The
header switches VDDL off, and the always-on part drives READY and CODE[5:0]
low. The current is below 1 uA at the fast corner, 1.32 V and 85 C.

4 Operating conditions
======================

The crystal is a bench model of 50 ohm ESR and 3 pF shunt capacitance for a
10 pF load. The board capacitors are 15 pF at XIN and 22 pF at XOUT, and the
package and board model puts 1 nH of bond wire, 3 nH of trace and 1 pF of
pad in each pin. Every result is given at the corners listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors and bipolars
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 1.20 V
     - 27 C
   * - ss_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C

5 Electrical characteristics
============================

5.1 Results at every corner
---------------------------

The extracted figures of the core with the XOUT level servo and its loop
zero come from the clean-clone run of ``.ci/run`` on commit 6320bb1
(SIGNOFF PASS for the drawn core), in which every bench simulates the drawn core from its
extraction (capacitance only, with its parallel fingers merged by ``make
pex``) and the other analog blocks from their schematics, and the calibrate
bench runs at a step tolerance of 3. The figures of the cascoded core before
the servo come from the clean-clone run on commit 48c2544, with the
headroom from ``bench/measure.py`` rerun on that run's waveforms (Aurvex
design failures and fixes, section 2.24). The figures of the earlier core,
without the cascode, come from the clean-clone run on commit 06eba6a with
the same search and benches. In each, the extracted negative resistance comes from ``signoff run
signoff/core.toml`` in the same run, on Magic's netlist of
every finger. The schematic figures of the earlier core come from the
clean-clone run on commit 9a17530, in which every analog block was simulated from its
schematic, with the search, the bit drivers and the benches of that commit
(full code held for at least 1.5 N, the calibrate bench at trtol 1, the
stability bench by Gear over 6 us, the threshold at codes 32, 48 and 63,
startup at a 0.1 ns step). The power-down current is taken with the search
logic as routed by the flow, fill included, in both runs. The peak drive
is the largest ESR times mean-square motional current over any four
crystal cycles from the enable edge to the end of the calibrate record,
120 us after the enable edge, so that a drive after the freeze counts as
well, and its time is that of the window's centre. It comes at the end of
full code at every corner. The drive with the search held in reset and the
margin of the first trip after the enable edge are explained in sections
3.1 and 3.2. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Negative resistance at 25 MHz, full code (ohm)
     - 250 min, 500 stretch
     - extracted
     - 579
     - 533
     - 633
     - 630
   * -
     -
     - extracted, before the servo
     - 585
     - 539
     - 638
     - 637
   * -
     -
     - extracted, earlier core
     - 444
     - 412
     - 486
     - 479
   * -
     -
     - schematic, earlier core
     - 449
     - 416
     - 490
     - 484
   * - XIN peak-to-peak 120 us after enable, Q 400 (V)
     - 0.4 to 0.7
     - extracted
     - 0.520
     - 0.593
     - 0.588
     - 0.507
   * -
     -
     - extracted, before the servo
     - 0.569
     - 0.633
     - 0.628
     - 0.514
   * -
     -
     - extracted, earlier core
     - 0.562
     - 0.623
     - 0.621
     - 0.511
   * -
     -
     - schematic, earlier core
     - 0.567
     - 0.612
     - 0.608
     - 0.516
   * - Frozen code
     -
     - extracted
     - 17
     - 20
     - 19
     - 16
   * -
     -
     - extracted, before the servo
     - 24
     - 30
     - 25
     - 19
   * -
     -
     - extracted, earlier core
     - 20
     - 25
     - 21
     - 16
   * -
     -
     - schematic, earlier core
     - 20
     - 24
     - 20
     - 16
   * - Crystal drive level, Q 400 (uW)
     - 100 max
     - extracted
     - 22.9
     - 29.5
     - 29.0
     - 21.9
   * -
     -
     - extracted, before the servo
     - 28.2
     - 34.7
     - 34.3
     - 23.3
   * -
     -
     - extracted, earlier core
     - 24.5
     - 30.2
     - 30.1
     - 20.4
   * -
     -
     - schematic, earlier core
     - 24.8
     - 28.9
     - 28.7
     - 20.6
   * - Peak crystal drive over four cycles after enable, Q 400 (uW)
     - 100 max
     - extracted
     - 62.8
     - 63.6
     - 67.6
     - 58.1
   * -
     -
     - extracted, before the servo
     - 59.1
     - 64.6
     - 69.3
     - 58.8
   * -
     -
     - extracted, earlier core
     - 56.2
     - 58.8
     - 61.7
     - 53.3
   * - DAC headroom at the top of XOUT from the start of the swing (V)
     - 0.15 min
     - extracted
     - 0.21
     - 0.18
     - 0.16
     - 0.23
   * -
     -
     - extracted, before the servo
     - 0.49
     - 0.39
     - 0.28
     - 0.59
   * - Peak crystal drive, time after enable (us)
     -
     - extracted
     - 7.1
     - 8.1
     - 8.1
     - 6.1
   * -
     -
     - extracted, before the servo
     - 6.6
     - 8.1
     - 8.1
     - 6.1
   * -
     -
     - extracted, earlier core
     - 10.1
     - 10.6
     - 9.1
     - 8.2
   * - End of full code after enable, Q 400 (us)
     -
     - extracted
     - 7.1
     - 8.1
     - 8.1
     - 6.1
   * -
     -
     - extracted, before the servo
     - 6.6
     - 8.1
     - 8.1
     - 6.1
   * -
     -
     - extracted, earlier core
     - 10.1
     - 10.6
     - 9.1
     - 8.1
   * - Drive with RESET_N and PD low, code 32, Q 400 (uW)
     - 100 max, cold corners
     - extracted
     -
     -
     - 44.5
     - 39.9
   * -
     -
     - extracted, before the servo
     -
     -
     - 44.5
     - 40.4
   * -
     -
     - extracted, earlier core
     -
     -
     - 48.4
     - 46.2
   * - Output duty cycle (%)
     - 45 to 55
     - extracted
     - 51.3
     - 51.2
     - 51.4
     - 51.3
   * -
     -
     - extracted, before the servo
     - 51.4
     - 51.3
     - 51.5
     - 51.5
   * -
     -
     - extracted, earlier core
     - 51.3
     - 51.2
     - 51.4
     - 51.4
   * -
     -
     - schematic, earlier core
     - 51.3
     - 51.2
     - 51.4
     - 51.4
   * - Code frozen after enable, Q 400 (us)
     - 70 max
     - extracted
     - 59.1
     - 60.1
     - 60.1
     - 58.1
   * -
     -
     - extracted, before the servo
     - 58.6
     - 60.1
     - 60.1
     - 58.1
   * -
     -
     - extracted, earlier core
     - 62.1
     - 62.6
     - 61.1
     - 60.1
   * -
     -
     - schematic, earlier core
     - 64.6
     - 64.6
     - 64.6
     - 64.6
   * - CLK_OUT frequency after calibration (MHz)
     - 24.9 to 25.1
     - extracted
     - 24.958
     - 24.958
     - 24.960
     - 24.960
   * -
     -
     - extracted, before the servo
     - 24.963
     - 24.962
     - 24.967
     - 24.965
   * -
     -
     - extracted, earlier core
     - 24.978
     - 24.978
     - 24.980
     - 24.979
   * -
     -
     - schematic, earlier core
     - 24.983
     - 24.982
     - 24.984
     - 24.984
   * - Supply current after calibration (mA)
     - 0.9 max, tt only
     - extracted
     - 0.262
     -
     -
     -
   * -
     -
     - extracted, before the servo
     - 0.344
     -
     -
     -
   * -
     -
     - extracted, earlier core
     - 0.275
     -
     -
     -
   * -
     -
     - schematic, earlier core
     - 0.275
     -
     -
     -
   * - XIN peak-to-peak, motional arm removed (mV)
     - 10 max
     - extracted
     - 0.0062
     - 0.027
     - 0.26
     - 0.0016
   * -
     -
     - extracted, before the servo
     - 0.0035
     - 0.016
     - 0.18
     - 0.0009
   * -
     -
     - extracted, earlier core
     - 0.17
     - 0.38
     - 1.63
     - 0.04
   * -
     -
     - schematic, earlier core
     - 0.0002
     - 0.0008
     - 0.0081
     - 0.0
   * - Enable to XIN at 0.7 V peak-to-peak (us)
     - 12 max
     - extracted
     - 5.61
     - 6.38
     - 6.56
     - 5.20
   * -
     -
     - extracted, before the servo
     - 5.49
     - 6.24
     - 6.34
     - 5.16
   * -
     -
     - extracted, earlier core
     - 8.78
     - 8.62
     - 7.38
     - 7.20
   * -
     -
     - schematic, earlier core
     - 8.36
     - 8.64
     - 7.36
     - 6.99
   * - Enable to CLK_OUT, every later period within 5 % of 40 ns, full code (us)
     - 15 max
     - extracted
     - 0.84
     - 0.93
     - 1.81
     - 0.59
   * -
     -
     - extracted, before the servo
     - 0.84
     - 1.05
     - 1.72
     - 0.67
   * -
     -
     - extracted, earlier core
     - 1.53
     - 1.75
     - 2.07
     - 0.99
   * -
     -
     - schematic, earlier core
     - 1.48
     - 1.77
     - 2.05
     - 0.94
   * - First-trip margin over the comparator false high (us)
     - 0.25 min
     - extracted
     - 0.90
     - 1.34
     - 0.73
     - 0.96
   * -
     -
     - extracted, before the servo
     - 0.89
     - 1.34
     - 0.69
     - 0.96
   * -
     -
     - extracted, earlier core
     - 0.88
     - 0.85
     - 0.56
     - 0.95
   * - Power-down current at 1.32 V and 85 C, routed logic (uA)
     - 1 max, ff_cold only
     - extracted
     -
     -
     -
     - 0.516
   * -
     -
     - extracted, before the servo
     -
     -
     -
     - 0.315
   * -
     -
     - extracted, earlier core
     -
     -
     -
     - 0.312
   * -
     -
     - schematic, earlier core
     -
     -
     -
     - 0.333
   * - Bypass duty cycle (%)
     - 45 to 55
     - extracted
     - 49.6
     - 49.6
     - 49.4
     - 49.7
   * -
     -
     - extracted, before the servo
     - 49.7
     - 49.6
     - 49.4
     - 49.7
   * -
     -
     - extracted, earlier core
     - 49.6
     - 49.6
     - 49.3
     - 49.7
   * -
     -
     - schematic, earlier core
     - 49.6
     - 49.6
     - 49.3
     - 49.7
   * - Bypass, CLK_OUT off its rail with the clock stopped (V)
     - 0.12 max
     - extracted
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * -
     -
     - extracted, before the servo
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * -
     -
     - extracted, earlier core
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * -
     -
     - schematic, earlier core
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * - Bypass static current (uA)
     - 5 max
     - extracted
     - 0.042
     - 0.021
     - 0.0063
     - 0.10
   * -
     -
     - extracted, before the servo
     - 0.003
     - 0.010
     - 0.0001
     - 0.004
   * -
     -
     - extracted, earlier core
     - 0.004
     - 0.011
     - 0.0002
     - 0.004
   * -
     -
     - schematic, earlier core
     - 0.004
     - 0.011
     - 0.0002
     - 0.005
   * - Detector threshold, code 32 (V)
     - 0.47 to 0.67
     - extracted
     - 0.579
     - 0.630
     - 0.631
     - 0.528
   * -
     -
     - extracted, before the servo
     - 0.578
     - 0.630
     - 0.630
     - 0.527
   * -
     -
     - extracted, earlier core
     - 0.584
     - 0.634
     - 0.641
     - 0.530
   * - Detector threshold, codes 32, 48 and 63 (V)
     -
     - schematic, earlier core
     - 0.584 to 0.596
     - 0.635 to 0.653
     - 0.642 to 0.651
     - 0.532 to 0.537
   * - XOUT lowest point from 100 us after enable (V)
     - 0.3 min
     - extracted
     - 0.421
     - 0.320
     - 0.311
     - 0.499
   * - XOUT level servo, ripple of XOUT's cycle mean 23 to 28 us after the step (mV)
     - 10 max
     - extracted
     - 3.7
     - 4.6
     - 3.3
     - 3.7
   * - XOUT level servo at ff, 1.08 V, 85 C, code 29, ripple of XOUT's cycle mean 23 to 28 us after the step (mV)
     - 10 max
     - extracted
     -
     -
     -
     - 4.5

The negative resistance meets the 250 ohm row and the 500 ohm stretch row
at every corner on the extracted core, by 33 ohm at ss_hot. The cascode
raised it by 127 to 158 ohm over the earlier core (Aurvex design failures
and fixes, section 1.13). The calibrated codes lie between 16 and 20. The
crystal drive peaks at the end of full code, at 67.6 uW at ss_cold, 32%
under the crystal's rating. The stability bench integrates by the
trapezoidal method, which does not damp a growing package mode, and reads
0.26 mV at most, what is left of the bias settling 2 us after the enable
edge. The window for XOUT is narrowest at ss_cold, where the DAC keeps
0.16 V at the top of XOUT in the search's trials and XOUT's lowest point
after the freeze is 0.311 V, against limits of 0.15 and 0.3 V. At ff,
1.08 V, 85 C the servo bench settles to 4.5 mV of ripple at code 29
(Aurvex corner crossings, section 2.1, for the calibration there).

5.2 Model
---------

The real-number model takes its drive table, detector curve and enable
kick from block runs on the transistors at the same corner and runs the
product's search logic in closed loop. Its figures below come from the
model and model_q50k benches of the CI run on commit 48c2544 (cascoded
core), and those of the earlier core from the CI run on commit 06eba6a.
The agreement compares the settled XIN of the model with a 30 us
transistor run of the analog top (extracted core, other blocks from their
schematics) at the code that the model froze, from the same full-code
start.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Core
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settled XIN, model against transistors, Q 400 (%)
     - 10 max
     - cascoded
     - 7.6
     - 6.1
     - 4.6
     - 5.6
   * -
     -
     - earlier
     - 3.9
     - 4.6
     - 0.6
     - 2.6
   * - Code frozen by the model, Q 400, WAIT 2
     -
     - cascoded
     - 22
     - 28
     - 23
     - 17
   * -
     -
     - earlier
     - 19
     - 24
     - 21
     - 15
   * - XIN to 90% of its settled swing at full code, Q 50,000 (ms)
     - 2 max, stretch
     - cascoded
     - 1.29
     - 1.39
     - 1.29
     - 1.23
   * -
     -
     - earlier
     - 1.83
     - 1.86
     - 1.53
     - 1.80
   * - Calibrated XIN, Q 50,000, WAIT 9 (V)
     - 0.4 to 0.7
     - cascoded
     - 0.584
     - 0.644
     - 0.631
     - 0.512
   * -
     -
     - earlier
     - 0.564
     - 0.635
     - 0.624
     - 0.504

On the cascoded core the model ends full code 7.25 to 8.75 us after the
enable edge and freezes at 58.3 to 59.8 us at Q 400, and at tt it freezes
the Q 50,000 crystal after 7.445 ms, in the same run. It freezes two codes
below the transistors at every corner, so its error grew from 0.6 to 4.6%
to 4.6 to 7.6%. A copy of the model bench with each drive level held 2 us
instead of 0.5 us read 5.3% at tt and still froze code 22 (``signoff sim
signoff/aurvex.toml model --corner tt`` on commit fd74b42 with that one
constant changed, outside CI), so part of the error is the bias of XIN and
XOUT, which settles with a time constant of about 2.7 us (65 kohm of
feedback resistor against 41 pF), read before it has settled. The bench
keeps 0.5 us, because 2 us adds about 3 CPU-minutes a corner.

The calibrated swing over the spread of mismatch thresholds and over WAIT
from 1 to 12 is recorded from the model in Model records, sections 1 and 2,
on the parameters of the cascoded core at tt. At Q 50,000 the code stops
changing from WAIT 10 on, and shorter time bases freeze codes 15 to 24 at
0.46 to 0.61 V peak-to-peak.

5.3 Search logic
----------------

The search logic is judged at one corner by its own benches. The FSM bench
runs the product RTL around the detector model, with fast envelopes for its
sequencing checks (amplitude steps through the threshold in both orders,
WAIT 1, 2 and 15, PD, RESET_N and BYPASS in mid-search) and the envelope of
the bench crystal for its landings (section 3.3). At the crystal's envelope
it also runs a false high on CMP after the enable edge at six CLK phases, a
crystal that starts late, one that does not start within 8.2 ms at WAIT 9,
RESET_N held low for 200 us with PD low, and PD and BYPASS pulses inside
the full-code phase. The figures of the false high come from the CI run on
commit 06eba6a, on the same RTL, and the table below from the CI run on
commit 48c2544. With CMP held high for 0.94 us from PD falling, the first
synchronised sample came 1.02 to 1.48 us and the second 1.52 to 1.98 us
after PD fell, so at the worst phase the second sample follows the end of
the false high by 0.58 us. Full code ended four CLK cycles after the
comparator's real rise in every phase, and also when the false high was
stretched to 1.12 us over the first sample. The flow routes the switched
and the always-on parts as two blocks with the kit's stock OpenROAD flow,
fill cells only, and times them at the slow and fast Liberty corners. The
results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - FSM bench, failed sequencing checks
     - 0
     - 0 of 1,149
   * - FSM bench, landings outside -0.085 to +0.03 V of the threshold
     - 0
     - 25 of 195, missed (section 3.3)
   * - Unknown outputs after reset, synthesised netlist
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate (ns)
     - 0 min
     - 299.66
   * - Worst hold slack, slow and fast corners, 5% derate (ns)
     - 0 min
     - 0.116
   * - Derate applied (%)
     - 5 min
     - 5.0

5.4 Logic supply
----------------

The wake-up bench holds the logic supply and the search logic as routed by
the flow, fill included, alone, with no drawn block. Its figures come from
the clean-clone run of ``.ci/run`` on commit 06eba6a. The bench runs CLK at
4 MHz over a 1.4 us record (a release after a long power-down, a PD pulse
shorter than one CLK period and the release after it), so its droop is that
of twice the product's clock rate. CMP is tied high. Full code can end no sooner than
the fourth search-clock edge after a release, and after the second release
the first search-clock edge would come at 1.5 us, after the record, so code
63 through the record is still the expected sequence. The tt run on the present search (``signoff sim
signoff/aurvex.toml wakeup --corner tt`` on commit 8bebad7) gave 0 errors
and 11.6 ns of settling. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VDDL settling after PD falls (ns)
     - 250 max
     - 11.6
     - 17.6
     - 16.6
     - 7.5
   * - VDDL droop under the running search (mV)
     -
     - 27.1
     - 21.9
     - 21.2
     - 32.9
   * - Wake-up errors
     - 0
     - 0
     - 0
     - 0
     - 0

5.5 Mismatch
------------

The mismatch rows are judged at tt on ten fixed-seed samples of the CI run
on commit 48c2544, as the mean plus and minus three sigma. The threshold
bench is driven by the extracted cascoded core. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean plus and minus 3 sigma
   * - Detector threshold at code 32 (V)
     - 0.51 to 0.65
     - 0.558 to 0.603
   * - Squarer duty cycle at 0.4 V peak-to-peak (%)
     - 45 to 55
     - 50.8 to 51.7
   * - Squarer duty cycle at 0.7 V peak-to-peak (%)
     - 45 to 55
     - 50.7 to 51.4

6 Crystal margin
================

6.1 Negative resistance against load capacitance
------------------------------------------------

The negative resistance at 25 MHz and full code was swept over the load
capacitance with the board capacitors scaled in the ratio of 15 pF to 22
pF, on the extracted core, by ``make datasheet-curves`` on commit 774871d,
on the cascoded core. The full table and the method are in the Aurvex
datasheet curves, section 1. Selected points in ohms are given below.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 6
     - 547
     - 566
     - 517
     - 504
   * - 8
     - 626
     - 604
     - 640
     - 634
   * - 10
     - 585
     - 539
     - 638
     - 637
   * - 12
     - 502
     - 450
     - 572
     - 573
   * - 14
     - 420
     - 371
     - 491
     - 492
   * - 16
     - 350
     - 306
     - 415
     - 417
   * - 18
     - 294
     - 256
     - 352
     - 353

.. image:: img/negres_load.png
   :width: 600

The negative resistance peaks at 7 to 9 pF and falls to 256 ohm at 18 pF at
ss_hot, so a crystal for any load from 6 to 18 pF keeps five times margin
on a 50 ohm ESR at every corner. On the earlier core without the cascode
(commit 14a719a) ss_hot fell to 209 ohm at 18 pF and lost that margin
above 16 pF.

6.2 Negative resistance against ESR
-----------------------------------

The margin is the negative resistance divided by the crystal's ESR. A
margin of 5 is essential and 10 is desirable (Crystal oscillator design,
slide 'Gate Oscillator Negative Resistance, Rules of Thumb'). The margin at
the nominal 10 pF load on the extracted core, from ``signoff sim
signoff/core.toml negres`` run by ``make datasheet-curves`` on commit
774871d, on the cascoded core, is given below for selected ESR values. The
full table is in the Aurvex datasheet curves, section 2.

.. list-table::
   :header-rows: 1

   * - ESR (ohm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 20
     - 29.2
     - 26.9
     - 31.9
     - 31.8
   * - 50
     - 11.7
     - 10.8
     - 12.8
     - 12.7
   * - 80
     - 7.3
     - 6.7
     - 8.0
     - 8.0
   * - 90
     - 6.5
     - 6.0
     - 7.1
     - 7.1
   * - 100
     - 5.8
     - 5.4
     - 6.4
     - 6.4

A crystal of up to 108 ohm ESR keeps a margin of 5 at every corner, and
one of up to 54 ohm keeps a margin of 10. At the specification's 50 ohm the
margin is 10.8 or more (8.2 on the earlier core).

6.3 Load range of the calibration
---------------------------------

The whole circuit was calibrated at other loads with the calibrate bench
(Q 400 crystal, search logic by d_cosim, extracted core, other analog
blocks from their schematics). Both board capacitors scale from 15 pF and
22 pF by one factor, so that the series load equals the stated load with
2.095 pF of pad, package and IP input on each side. That is the side
capacitance at which 15 pF and 22 pF make exactly 10 pF. At each load the
motional capacitance of the crystal is solved so that its series value with
the 3.2 pF of crystal and package shunt capacitance and the load stays
314.6 fF, its value at 10 pF, which holds the load resonance of the 10 pF
crystal. Lm stays 128.9 uH, so Q and the envelope time constant (5.2 us)
are those of the specified crystal. The sweep of section 6.1 uses the same
board (Aurvex design failures and fixes, section 4.14). The values are
given below.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Capacitor at XIN (pF)
     - Capacitor at XOUT (pF)
     - Motional capacitance (fF)
   * - 4
     - 4.92
     - 7.21
     - 328.99
   * - 6
     - 8.28
     - 12.14
     - 325.76
   * - 10
     - 15.00
     - 22.00
     - 322.30
   * - 14
     - 21.73
     - 31.86
     - 320.48
   * - 15
     - 23.41
     - 34.33
     - 320.15
   * - 16
     - 25.09
     - 36.80
     - 319.86
   * - 18
     - 28.45
     - 41.73
     - 319.36

Each point is one run of ``signoff sim signoff/aurvex.toml calibrate
--corner C --at load_pf=L``, as ``make load-range`` makes them, on commit
a38c599 with the cascoded core. The 10 pF points come from the calibrate
runs of the clean-clone run of ``.ci/run`` on commit 48c2544 (section 5.1).
The figures were read from each run's waveform by ``python3
bench/limits_tables.py load``, which applies ``bench/measure.py`` as the
calibrate bench does, the largest drive level over any four cycles from the
enable edge to the end of the record included. The results are given
below, with the limits of section 5.1.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Corner
     - Frozen code
     - XIN peak-to-peak (V)
     - Drive level (uW)
     - Largest drive over four cycles (uW)
     - Code frozen after enable (us)
     - CLK_OUT (MHz)
     - Result
   * - 4
     - tt
     - 12
     - 0.582
     - 9.9
     - 36.2
     - 61.1
     - 24.938
     - met
   * - 6
     - tt
     - 15
     - 0.573
     - 14.6
     - 50.4
     - 58.6
     - 24.951
     - met
   * - 10
     - tt
     - 24
     - 0.569
     - 28.2
     - 59.1
     - 58.6
     - 24.963
     - met
   * - 14
     - tt
     - 31
     - 0.525
     - 39.9
     - 73.0
     - 61.6
     - 24.968
     - met
   * - 18
     - tt
     - 51
     - 0.574
     - 71.4
     - 83.5
     - 66.6
     - 24.971
     - met
   * - 4
     - ss_hot
     - 14
     - 0.625
     - 11.3
     - 32.5
     - 61.1
     - 24.937
     - met
   * - 6
     - ss_hot
     - 18
     - 0.626
     - 17.3
     - 49.8
     - 58.6
     - 24.949
     - met
   * - 10
     - ss_hot
     - 30
     - 0.633
     - 34.7
     - 64.6
     - 60.1
     - 24.962
     - met
   * - 14
     - ss_hot
     - 44
     - 0.627
     - 56.7
     - 75.2
     - 64.1
     - 24.968
     - met
   * - 15
     - ss_hot
     - 48
     - 0.627
     - 63.2
     - 76.0
     - 65.1
     - 24.969
     - met
   * - 16
     - ss_hot
     - 52
     - 0.626
     - 69.7
     - 79.9
     - 67.1
     - 24.969
     - met
   * - 18
     - ss_hot
     - 61
     - 0.625
     - 84.3
     - 86.9
     - 75.1
     - 24.970
     - missed, freeze 5.1 us late

The code freezes 6.5 N after full code ends, 52 us at WAIT 2, and full
code lasts until the comparator has read XIN above the threshold on two
samples in a row (section 3.3). The freeze limit of 70 us therefore holds
while full code ends within 18 us of the enable edge. The length of the
full-code phase, the largest XIN peak-to-peak in one cycle during it and
the time at which XIN passes 0.7 V peak-to-peak are given below from the
same runs.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Corner
     - Full code held after enable (us)
     - Largest XIN at full code (V)
     - XIN at 0.7 V peak-to-peak (us)
   * - 4
     - tt
     - 9.10
     - 1.012
     - 7.38
   * - 6
     - tt
     - 6.60
     - 1.021
     - 4.84
   * - 10
     - tt
     - 6.60
     - 0.807
     - 5.56
   * - 14
     - tt
     - 9.60
     - 0.705
     - 9.45
   * - 18
     - tt
     - 14.60
     - 0.619
     - not reached
   * - 4
     - ss_hot
     - 9.10
     - 0.966
     - 7.45
   * - 6
     - ss_hot
     - 6.60
     - 1.028
     - 4.81
   * - 10
     - ss_hot
     - 8.10
     - 0.853
     - 6.33
   * - 14
     - ss_hot
     - 12.10
     - 0.720
     - 11.38
   * - 15
     - ss_hot
     - 13.10
     - 0.685
     - not reached
   * - 16
     - ss_hot
     - 15.10
     - 0.668
     - not reached
   * - 18
     - ss_hot
     - 23.10
     - 0.634
     - not reached

The calibration therefore holds every row from 4 to 18 pF at tt and from
4 to 16 pF at ss_hot. At 18 pF and ss_hot the swing at full code stays
under the threshold until 23.1 us after the enable edge, and the code
freezes 5.1 us late. On the earlier core without the cascode the range was
4 to 18 pF at tt and 4 to 15 pF at ss_hot (runs on commits b40be6d and
aa0e67b). Loads outside 4 to 18 pF were not run.

The end points were run again on the core with the XOUT level servo, one
``signoff sim signoff/aurvex.toml calibrate --corner C --at load_pf=L`` run
each on commit ef1eb64, whose servo target was 0.56 VDD against 0.54 VDD
now, read by ``python3 bench/limits_tables.py load``. The 10 pF points
come from the calibrate runs of section 5.1. The results are given below.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Corner
     - Frozen code
     - XIN peak-to-peak (V)
     - Drive level (uW)
     - Largest drive over four cycles (uW)
     - Code frozen after enable (us)
     - Result
   * - 4
     - tt
     - 8
     - 0.482
     - 6.7
     - 36.0
     - 61.1
     - met
   * - 18
     - tt
     - 51
     - 0.571
     - 71.1
     - 82.9
     - 66.6
     - met
   * - 4
     - ss_hot
     - 10
     - 0.603
     - 10.3
     - 32.4
     - 61.1
     - met
   * - 18
     - ss_hot
     - 63
     - 0.633
     - 87.0
     - 87.2
     - 89.6
     - missed, code frozen late

The range therefore still holds from 4 to 18 pF at tt. At ss_hot 4 pF
holds and 18 pF freezes late, as on the cascoded core, and 6 to 16 pF
were not run again. At 18 pF the codes freeze at 32 or above, where the
servo is off, so XOUT rests at the lift of the fixed sink and reaches VSS
on every cycle (lowest point 1 to 2 mV), as on the earlier core. At 4 pF
the search's trials above the final code swing XIN past 0.8 V and XOUT's
crest comes within 6 mV of VDD for a few microseconds (search headroom
0.006 V at both corners), while the settled headroom is 0.19 to 0.28 V.

In terms of the capacitance at XIN, which is the board capacitor plus about
2.1 pF of pad, package and IP input, the calibration holds from 7.0 to
30.5 pF at tt. At a given swing the crystal's drive grows with that
capacitance, since the motional current is I_m = w V1 (C1 + C0 (1 + C1 /
C2)), with V1 the amplitude at XIN, C1 and C2 the whole capacitance at XIN
and XOUT and C0 the crystal's shunt capacitance, and the settled drive
grows with the square of that sum. A board with another split can be
compared through the sum. Here it is 12.6, 22.6 and 36.0 pF at 4, 10 and
18 pF of load, where the settled drive at tt is 6.7, 22.6 and 71.1 uW and
the largest drive of the search 36.0, 62.9 and 82.9 uW. The search's
largest drive comes at the end of full code, so it also depends on how far
the swing grows before the first trip (0.62 to 1.0 V peak-to-peak here),
and a sum above 36 pF at tt was not run.

7 Comparator offset
===================

The comparator's input offset before trim was taken at tt from ten
fixed-seed mismatch samples of its schematic, by ``signoff sim
signoff/aurvex.toml comparator_offset --corner tt --samples 10`` on
commit 14a719a. The per-sample values are in the Aurvex datasheet curves,
section 3, and the summary is given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Comparator input offset before trim, mean (mV)
     -
     - 0.40
   * - Comparator input offset before trim, one sigma (mV)
     - 5 max
     - 2.34

8 Clock jitter
==============

The RMS jitter that the squarer adds to CLK_OUT is an estimate from a
``.noise`` run of its schematic at its trip point, because ngspice has no
periodic noise analysis. The output noise of both NOR stages over 1 kHz to
10 GHz is referred to XIN by the gain at 25 MHz and divided by the XIN slew
at the crossing. The method is in the Aurvex datasheet curves, section 4.
The estimate was run by ``signoff sim signoff/aurvex.toml squarer_noise``
at every corner on commit 14a719a, and is given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Input-referred noise, 1 kHz to 10 GHz (uV rms)
     - 106
     - 187
     - 165
     - 61
   * - Added jitter at 0.4 V peak-to-peak (ps rms)
     - 3.4
     - 6.0
     - 5.3
     - 1.9
   * - Added jitter at 0.7 V peak-to-peak (ps rms)
     - 1.9
     - 3.4
     - 3.0
     - 1.1

The noise of the crystal, the core and the supply is not included.

9 Amplitude after the freeze
============================

The code is frozen at the temperature and supply of the enable edge, and no
amplitude loop runs afterwards, so the swing drifts when the part warms,
cools or sees another supply. Below code 32 the XOUT level servo keeps XOUT
out of the rail in every run below, its lowest point at 0.295 V or higher,
so the swing follows the DAC current and not XOUT's rest level. The drift
was taken with the frozen-code bench, which runs the whole circuit as the
calibrate bench does (analog top, board, Q 400 crystal, bias generator)
with the code forced by sources in place of the search logic. The code is
full from the start and is set to the frozen code at 10 us. XIN
peak-to-peak, the drive level and XOUT's lowest point are read from 56 to
60 us. Each corner's code is the one that the extracted core froze in the
calibrate runs of commit 64462f9 (``signoff sim signoff/aurvex.toml
calibrate`` at the four corners). It was run at its own corner and at the
ends of the temperature and supply range where the swing moves furthest,
ff, 1.08 V, 85 C and ss, 1.08 V, -40 C among them. Every run is ``signoff
sim signoff/aurvex.toml frozen_code --corner C --at code=N`` with ``temp``
and ``vdd`` given by ``--at`` where they differ from the corner, on commit
64462f9 with the extracted core, its servo and the servo's loop zero (the
runs of ``make drift``). The swing and drive are collected by ``python3
bench/limits_tables.py drift``, and XOUT's lowest point is the bench's
``xout_floor_v``.

At each corner's own code the bench reads 0.522, 0.595, 0.591 and 0.509 V
at tt, ss_hot, ss_cold and ff_cold, against 0.520, 0.593, 0.588 and 0.507 V
from the calibrate runs, so the forced code and the shorter record add
about 3 mV. The results are given below.

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Code
     - Run at
     - XIN peak-to-peak (V)
     - Drive level (uW)
     - XOUT lowest (V)
     - Change from its own corner (V)
   * - tt
     - 17
     - tt, 1.20 V, 27 C (own corner)
     - 0.522
     - 23.0
     - 0.420
     - 0
   * -
     -
     - tt, 1.20 V, -40 C
     - 0.548
     - 25.3
     - 0.398
     - +0.026
   * -
     -
     - tt, 1.20 V, 85 C
     - 0.489
     - 20.3
     - 0.442
     - -0.033
   * - ss_hot
     - 20
     - ss, 1.08 V, 85 C (own corner)
     - 0.595
     - 29.6
     - 0.319
     - 0
   * -
     -
     - ss, 1.08 V, -40 C
     - 0.621
     - 32.2
     - 0.295
     - +0.026
   * - ss_cold
     - 19
     - ss, 1.08 V, -40 C (own corner)
     - 0.591
     - 29.2
     - 0.310
     - 0
   * -
     -
     - ss, 1.08 V, 85 C
     - 0.563
     - 26.6
     - 0.333
     - -0.028
   * - ff_cold
     - 16
     - ff, 1.32 V, -40 C (own corner)
     - 0.509
     - 22.1
     - 0.499
     - 0
   * -
     -
     - ff, 1.08 V, -40 C
     - 0.475
     - 19.2
     - 0.370
     - -0.034
   * -
     -
     - ff, 1.32 V, 85 C
     - 0.376 (under 0.4)
     - 12.3
     - 0.592
     - -0.133
   * -
     -
     - ff, 1.08 V, 85 C
     - 0.384 (under 0.4)
     - 12.7
     - 0.425
     - -0.125

The swing falls as the part warms and rises as it cools. At tt it moves by
+0.026 V from 27 to -40 C and by -0.033 V from 27 to 85 C, and at ss by
0.026 to 0.028 V over the whole range. A part calibrated at tt, ss_hot or
ss_cold stays inside 0.4 to 0.7 V with the 3-sigma spread of the detector
threshold (0.550 to 0.611 V at tt in the clean-clone run on 6320bb1) as
margin. A part calibrated cold at the fast corner loses 0.125 to 0.133 V at
85 C and reads 0.376 to 0.384 V, under the 0.4 V floor. The fast corner's
swing per code falls with temperature once the swing follows the DAC
current (Aurvex design failures and fixes, sections 1.19 and 1.20). The
drive level stays at or under 32.2 uW in every run. The passives keep the
corner's own models in every run (wcs at ss, bcs at ff).

No amplitude loop or re-search runs after the freeze, so a new enable edge
(PD high, then low) is the only way for a part to calibrate again at its
new temperature and supply.
