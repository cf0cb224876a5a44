===================================
Aurvex design failures and fixes
===================================

1 Circuits
==========

1.1 Squarer duty cycle off centre
---------------------------------

The first squarer gave 51 to 53.4% duty cycle over the corners with a sine
input. The self-bias resistor holds the average of the first stage's output
at its trip point, and that output is nearly square, so the duty cycle is
close to the trip point divided by VDD. With a 2 um PMOS against a 0.8 um
NMOS the trip point was 0.55 V at 1.2 V. The PMOS was widened to 4.5 um in
both NOR stages, which moved the trip point to about VDD/2 and the duty
cycle to 49.9 to 51.3% (plain ngspice runs of the squarer alone, schematic,
four corners, 0.4 and 0.7 V peak-to-peak).

1.2 Negative resistance short of the stretch goal
-------------------------------------------------

Full code gives 400 ohm at ss_hot against the 500 ohm stretch goal (core
schematic, ``negres``). About 1 mS of output conductance at XOUT costs
about 70 ohm. Most of it is drain-induced barrier lowering of the amplifier,
which runs at a VDS equal to its VGS of about 0.33 V, and the rest is
coupling of XOUT into the DAC gate lines. A larger or longer amplifier did
not help, because its extra capacitance or lower gm cancels the gain.
Raising the amplifier's VDS with a cascode or a level shift would be needed.
The binding 250 ohm row is met at every corner.

1.3 XIN level rises under swing
-------------------------------

The plan expected the DC level of XIN to fall with amplitude. The amplifier
runs in weak inversion (VGS of 0.30 to 0.41 V at full code), and under full
swing XIN's average rises by about 0.08 V while XOUT's falls. The detector
and squarer are AC-coupled, so neither depends on it.

1.4 Wide single-finger device in a trial netlist
------------------------------------------------

A trial copy of the core with the IREF diode drawn as one 80 um finger gave
twice the DAC current instead of a tenth. Drawn as ten 8 um fingers it gave
the expected tenth. Every device of the IP keeps its fingers at 10 um or
less.

1.5 Power-down current of the logic
-----------------------------------

The powerdown bench gave 1.80 uA at ff_cold, 1.32 V and 85 C against the
1 uA limit (schematic, synthesised FSM as kit cells, ``signoff run`` in
CI). A plain ngspice run of an earlier version of the deck, with the FSM on
its own supply source, gave 1.79 uA in all and split it into 1.61 uA for
the 208 kit cells of the FSM and 0.18 uA for the analog blocks. The plan had allowed 0.4 uA for the logic. A switched supply for
the logic, with isolation of READY and a reset that holds while the supply
returns, or a much smaller FSM is needed. The row is on the pending list.

1.6 Leakage of long NMOS devices
--------------------------------

The first detector and comparator leaked 103 nA at ff, 1.32 V and 85 C.
In this kit a long-channel NMOS leaks more per micrometre than a 0.13 um
one at that corner (about 8 against 1.9 nA/um), and the long mirror devices
saw the full supply in power-down. Minimum-length NMOS series switches now
open those branches, and the PMOS switches are 0.3 um long. The two blocks
leak about 9 nA (plain ngspice runs at ff_hot, schematic).

1.7 Slow replica bias and threshold shift
-----------------------------------------

The replica bias first charged 3 pF through 500 kohm and was still 20 mV
off 9 us after enable. The bias resistor is now 250 kohm and the low-pass
capacitor 1 pF. The series switch added for 1.6 cut the offset current by a
few percent, and because the replica runs on the 2 uA left of a 12 uA sink
after the 10 uA offset current, the threshold fell by 0.024 V. R_OFS was
lengthened from 35 to 38 um.

1.8 Threshold spread with mismatch
----------------------------------

Ten mismatch samples at tt (plain ngspice, schematic, stand-in sine drive)
gave a threshold sigma of 35 mV at XIN, about 0.11 V at 3 sigma against the
0.02 V budget. The replica current is the difference of 12 and 10 uA, so
its mismatch is multiplied about five times. The comparator adds only about
7 mV sigma. The offset current needs its own return path, or the replica a
larger current of its own. The mismatch row is on the pending list.

2 Logic and benches
===================

2.1 Bridge thresholds and double clock edges
--------------------------------------------

With a gap between the ADC bridge's low and high thresholds the bridge
passes an unknown state on each edge. Icarus counts 0 to x and x to 1 as two
rising edges, so the synchroniser was clocked twice and the search ran one
cycle early. Both thresholds now sit at VDD/2, and the d_cosim model has a
1 ns delay because shorter delays are refused for its first outputs.

2.2 Freeze held only by the clock gate
--------------------------------------

The first FSM held its frozen code only by closing the clock gate. The
advance condition now also requires that the code is not frozen, so the
code holds whatever the gate does.

2.3 Shortest search time base
-----------------------------

With WAIT = 0 the 0.5 N trials last two cycles, the same as the comparator
synchroniser, so those decisions see the comparator from before the trial.
WAIT must be 1 or more.

2.4 Yosys SPICE output
----------------------

``add -global_input`` skips blackbox modules, and ``read_verilog`` turns
empty modules into blackboxes, so the supplies were missing from the kit
cells. The cell shells are now read with ``-noblackbox`` and marked as
blackboxes only before ``write_spice``. ``splitnets`` with ``opt_clean
-purge`` removes the 0 V jumpers that the writer would otherwise emit.

2.5 Detector threshold bench at code 24
---------------------------------------

The first threshold bench drove the detector with the core at codes 24,
40 and 63. At tt the core settles between 0.54 and 0.58 V peak-to-peak at
code 24, below the 0.58 V threshold, so the comparator never rose and the
bench printed nothing for it. The bench now uses codes 32, 48 and 63, whose
settled amplitudes lie above the threshold at every corner.

2.6 Ideal bias sink in bypass
-----------------------------

The first bypass bench sank IREF with an ideal 10 uA source. With the IP's
branch open in bypass, the source pulled the IREF pin below VSS until the
series switch conducted again, and 10 uA flowed from VDD. The benches now
take IREF and IOFS from a bias generator made of mirrors with real
compliance, and the static bypass current is 4 nA at tt.

2.7 Calibrate run time
----------------------

At reltol 1e-4 the 121 us calibrate run took about 60 minutes at tt, its
whole limit, with about a million time points. The bench now runs at the
ngspice default of 1e-3 and takes about 26 minutes. The XIN start time of
the startup bench moved by 0.5% between the two settings (8.07 against
8.03 us, plain ngspice runs at tt).

2.8 Comparisons in ngspice control lines
----------------------------------------

A ``let`` line with ``>`` is read by ngspice as an output redirection, so
the first calibrate run wrote a file named ``half)`` and printed no code.
The benches use ``gt`` in expressions.
