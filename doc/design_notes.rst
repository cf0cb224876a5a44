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
