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

1.9 Decoupling of the DAC bias lines
-----------------------------------

One attempt was made to lower the output conductance at XOUT toward the
500 ohm stretch goal. XOUT couples into the mirror line and the gate lines
through the DAC's gate-drain capacitance. A cmim of about 2 pF on the mirror
line alone added 4 ohm at ss_hot, 2 pF on the mirror and bit-5 lines with
1.0 pF on bit 4 added 15 to 20 ohm at every corner (400 to 415 ohm at
ss_hot), and wider transmission gates added less. A longer amplifier (0.45
to 0.8 um at the same gm/ID) added at most 5 ohm more. The three capacitors
were kept (plain ngspice runs of the ``negres`` deck on the schematic core).
The stretch goal stays missed, because the rest of the loss is the
amplifier's own drain conductance at a VDS of only one VGS.

1.10 Power-down current of the logic, fixed
-------------------------------------------

The search FSM now runs on VDDL, a switched supply behind a 5 um PMOS
header with 2.4 pF of cmim decoupling. A 14-cell always-on part on VDD
holds the FSM in reset, releases it two CLK edges after PD falls, and drives
CODE and READY low in power-down. Its clock is held by PD. The powerdown
bench gave 0.300 uA at ff_cold, 85 C (schematic, ``signoff sim
signoff/aurvex.toml powerdown --corner ff_cold --at temp=85``), split by a
plain ngspice run of the same deck into 185 nA analog, 98 nA always-on and
17 nA header.

1.11 Offset current through two mirrors
---------------------------------------

The offset current of the detector now flows from the IOFS pin straight
through the offset resistor into the bias string, so it passes no mirror,
and the replica has its own 8 uA sink with a fourfold wider device. With
IOFS R_OFS at 0.2 V the threshold first fell to 0.47 V at tt, because the
hold gains only about 0.38 V per volt of XIN peak-to-peak. R_OFS was
lengthened to 96 um (0.25 V), which gave 0.584 V. That raised the IOFS pin
to 0.84 V at ss_cold, where the bias generator's PMOS kept only 0.24 V and
lost 5.6% of its current, so the bias resistor RB was shortened from 36 to
17 um. Ten mismatch samples at tt gave a threshold sigma of 8.6 mV at XIN
(``signoff sim signoff/aurvex.toml detector_threshold_single --corner tt``,
schematic core).

1.12 Wake-up bench at the ss corners
------------------------------------

The wake-up deck stopped with a time step too small at node PD about 5 ns
after PD falls at ss_cold, when the header turns on into the discharged
VDDL, and at the release edge at ss with bcs passives. Second-order Gear
and trapezoidal integration, reltol 1e-3, smaller maximum steps, a slower
PD edge, more capacitance on PD, a larger gmin and rshunt all stopped at
the same point (plain ngspice runs of the signoff deck). Backward Euler
(Gear of order 1) runs through. At -40 C VDDL stays within 20 mV of VDD
through the short PD pulse, so the settling time is now taken as the last
time VDDL is more than 20 mV under VDD rather than its next rising crossing.
With both changes the bench met its rows at the four corners, 6.9 to 16.4 ns
(``signoff sim signoff/aurvex.toml wakeup --corner
tt,ss_hot,ss_cold,ff_cold``, kit-cell logic).

1.13 Cascoded amplifier for 500 ohm
-----------------------------------

The extracted core of 1.2 and 1.9 gave 444, 412, 486 and 479 ohm at tt,
ss_hot, ss_cold and ff_cold and 403 ohm at the ff, 1.08 V, 85 C crossing,
against the 500 ohm stretch row. Its output conductance at XOUT was 0.79 to
0.84 mS, 0.05 to 0.07 of gm, because the amplifier ran at a VDS of one VGS,
and its gate-drain capacitance sat across XIN and XOUT beside C0. Wider or
longer devices did not help (1.2).

The amplifier is now a cascode. The main device (960 um at 0.3 um, 96
fingers) takes its drain from a cascode of 480 um at 0.13 um. The cascode
gate is derived from a replica: one DAC unit (10 uA) into a 10 um finger of
the cascode's own size on 0.2 V of rppd (w=1u, l=20u, three bends), so the
main device keeps 0.17 to 0.23 V of drain at every corner whatever its
threshold. A 2.4 pF cmim holds the cascode gate. Because the feedback
resistor carries no DC, XOUT would rest at the main VGS, only 0.19 V at
the crossing, which can not hold two devices in saturation. A small NMOS
mirror from a second DAC unit therefore draws about 4 uA from XIN, and that
current through the feedback resistor lifts XOUT 0.13 to 0.30 V above XIN
over the corners and crossings.

The sizes were found on plain ``signoff sim`` runs of a scratch copy of the
``negres`` deck with the sizes as parameters, schematic core, at the four
corners and the crossing. With an ideal cascode bias and about 3 uA of
lift, the main device at 480, 640, 960 and 1280 um gave 511, 528, 546 and
555 ohm at the crossing, so 960 um was taken as the last step that still
bought 18 ohm, with Cgs adding to C1 beyond it. The cascode width (320 to
640 um) moved the figure by 3 ohm at most, and 480 um keeps its VGS near
the main device's. The cascode gate's capacitor mattered most. The
cascode's gate-drain capacitance couples XOUT into the gate. With a 640 um
main device, 0.6 and 2.4 pF gave 477 and 504 ohm at the crossing, and 5.4
pF added 9 ohm more, so 2.4 pF was taken for its area. Replica drops that
left the main device 0.11, 0.15 and 0.19 V of drain at the crossing gave
446, 477 and 482 ohm (0.6 pF on the gate), so about 0.2 V was taken.
Without the lift the best ideal cascode gate gave 501 ohm at the crossing,
and 2 and 4 uA of lift gave 525 and 531 ohm. More lift only narrows the
DAC's headroom at 1.08 V, where ss_cold already rests at 0.64 V.

The table gives the figures of the drawn core at rest and full code, from
its extraction (``signoff sim signoff/core.toml negres`` at the four
corners and ``signoff sim crossings/aurvex_crossings.toml negres --corner
ff_hot_low`` at 85 C, commit cd3e4fd). The closed form is that of Aurvex
architecture, section 4.1, with g_o at XOUT, C1 of 17 pF, C2 of 24 pF and
C0 of 3.2 pF. It reads 2 to 6% above the bench, because the bench also sees
the main device's Cgs, the pads and the wiring.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm (mS)
     - g_o (uS)
     - Closed form (ohm)
     - Bench (ohm)
     - XIN (V)
     - XOUT (V)
     - Drain (V)
     - Cascode gate (V)
   * - tt
     - 14.68
     - 164
     - 612
     - 585
     - 0.281
     - 0.481
     - 0.197
     - 0.621
   * - ss_hot
     - 12.65
     - 188
     - 559
     - 539
     - 0.285
     - 0.498
     - 0.215
     - 0.659
   * - ss_cold
     - 17.89
     - 251
     - 653
     - 638
     - 0.380
     - 0.643
     - 0.216
     - 0.730
   * - ff_cold
     - 18.03
     - 152
     - 673
     - 637
     - 0.283
     - 0.463
     - 0.179
     - 0.593
   * - ff, 1.08 V, 85 C
     - 12.51
     - 196
     - 554
     - 521
     - 0.185
     - 0.323
     - 0.170
     - 0.508

g_o, which includes the feedback resistor and the DAC, fell from 0.79 to
0.84 mS to 0.15 to 0.25 mS, 0.008 to 0.016 of gm. The capacitance across
XIN and XOUT is budgeted with C0. The main device's Cgd now goes to its
own drain, and Magic's extraction of the drawn core (commit e89b233) puts
13 fF of wiring between XIN and XOUT, under 0.5% of the 3.2 pF of C0, so
the closed form keeps C0 at 3.2 pF. The other crossings of
the same run gave 534 ohm (ss, typical passives, 85 C), 526 ohm (ss with
bcs passives, 85 C) and 543 ohm (ff with wcs passives, 1.32 V, 85 C), and
629 to 652 ohm at -40 C. The stretch row is met at every corner, by 39 ohm
at ss_hot and by 21 ohm at the crossing.

The frozen codes rose by three to five (24, 30, 25 and 19 against 20, 25,
21 and 16), so a code now buys less swing. The cause was not isolated. The
full-scale current was not raised, since the negative resistance no longer
needs it.

1.14 XOUT at the rail at the calibrated code
--------------------------------------------

In every calibrate run of the clean-clone CI run of commit 1d11d34, XOUT
reached VSS on every cycle at the calibrated code (lowest point -3 to -4 mV
at tt, ss_hot and ff_cold). The cascode and the main device fell into
triode at the bottom of each cycle, so the swing was set by XOUT's rest
level, the main VGS plus the lift, and not by the DAC current that the
search sets. That rest level falls about 1 mV/K and with the swing itself,
so a frozen code read 0.400 V peak-to-peak at ff, 1.08 V, 85 C on a part
calibrated at ff_cold. Out of the rail the class-C shift takes XIN's own
average to VSS or below, so the fixed lift sink of 1.13 ran backwards
there, and the power-down clamp conducted backwards too.

Fix: below code 32 a servo holds XOUT's average near 0.54 VDD. The lift
current is drawn from XIN by an NMOS (12 um at 0.5 um) whose gate rides on
XIN through 0.5 pF of cmim and takes its DC bias vb through 0.12 Mohm of
rhigh. It conducts at XIN's crests, where its drain is high, and barely at
the troughs. An error amplifier (PMOS pair on a 0.16 uA tail, NMOS mirror)
compares half of XOUT, filtered at 0.9 MHz, with 0.27 VDD from an rhigh
divider and drives vb, which holds 6 pF of PMOS gate. While CODE5 is high
(full code, the code-32 trial and held reset) the sink's source switch is
open, vb waits at VSS and the fixed sink of 1.13 keeps its lift, so the
rail still bounds the search's peak drive and the held-reset drive. At the
first code under 32 the fixed sink is switched off and the servo climbs as
the swing falls from the trial's. The power-down clamp is a thick-oxide
NMOS, far under threshold when XIN swings 0.2 V below VSS.

The trough of XOUT lies about 0.5 XIN's peak-to-peak under its average and
the crest about 0.4 above it (fifth design review). The cascode leaves
saturation when XOUT falls under about 0.3 V, and a DAC unit when less
than 0.15 V is left to VDD, so at 1.08 V the window for XOUT is 0.3 to
0.93 V. XOUT swings about 0.9 times XIN, so a 0.65 V landing fits with
about 0.05 V to spare and a 0.7 V landing does not fit at all. The average
is set in the middle of that window at 1.08 V, and the floor row takes
0.3 V, the cascode's knee at the trough.

Plain ngspice runs of the schematic core at a target of 0.56 VDD, with the
board and the Q 400 crystal and the codes of a tt search (63 from the enable edge, 32 from
8 us, then 16, 24, 20, 18 and 19 at 12, 28, 40, 48 and 56 us; at ss_hot the
last codes 28, 26 and 25), gave the levels below over the last 3 us of a
70 us record. The sink's current is its average, with the part that flows
back into XIN at the troughs in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - XIN pp (V)
     - XIN min / mean / max (V)
     - XOUT min / mean / max (V)
     - Cascode drain min / mean / max (V)
     - Sink (uA)
   * - tt
     - 19
     - 0.595
     - -0.283 / 0.017 / 0.312
     - 0.432 / 0.724 / 0.953
     - 0.171 / 0.370 / 0.598
     - 11.0 (0.1)
   * - ss_hot
     - 25
     - 0.726
     - -0.390 / -0.025 / 0.336
     - 0.312 / 0.668 / 0.945
     - 0.152 / 0.376 / 0.639
     - 10.1 (0.9)
   * - ss_cold
     - 19
     - 0.592
     - -0.182 / 0.117 / 0.410
     - 0.348 / 0.637 / 0.862
     - 0.158 / 0.337 / 0.554
     - 5.6 (0.06)
   * - ff_cold
     - 19
     - 0.615
     - -0.301 / 0.010 / 0.314
     - 0.501 / 0.815 / 1.055
     - 0.163 / 0.364 / 0.608
     - 14.3 (0.2)
   * - ff, 1.08 V, 85 C
     - 19
     - 0.447
     - -0.241 / -0.015 / 0.206
     - 0.424 / 0.656 / 0.836
     - 0.167 / 0.346 / 0.535
     - 16.0 (8.9)

At tt the settled swing rises from 0.58 V at code 18 to 0.74 V at code 24,
about 0.027 V a code. At the crossing the sink carries 8.9 uA back at XIN's
troughs against 24.8 uA forward at its crests, because XIN averages VSS
there and swings only 0.45 V, so the forward and backward gate drives
differ by only about 0.2 V. The net current stays forward, and the forward
drive is always the larger, so more vb always draws more net current and
the loop keeps its sign. The clamp carries under 3 nA on average in every
run.

The extracted core gives the figures below in ``signoff sim
signoff/aurvex.toml calibrate`` at the four corners and, for the crossing,
at ff_cold with ``--at temp=85 --at vdd=1.08`` (commit a35d187, the other
analog blocks from their schematics). XOUT's floor and mean are read from
100 us and over the last microsecond, the settled headroom is VDD less the
top of XOUT over the last microsecond, and the search headroom the same
from the first swing of 0.1 V to the end of the record.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - XIN pp (V)
     - XIN mean (V)
     - XOUT floor (V)
     - XOUT mean (V)
     - Headroom settled / search (V)
     - Peak drive (uW)
   * - tt
     - 17
     - 0.517
     - 0.047
     - 0.442
     - 0.690
     - 0.315 / 0.201
     - 62.9
   * - ss_hot
     - 20
     - 0.589
     - 0.026
     - 0.338
     - 0.615
     - 0.244 / 0.177
     - 63.8
   * - ss_cold
     - 19
     - 0.585
     - 0.119
     - 0.332
     - 0.613
     - 0.249 / 0.161
     - 68.5
   * - ff_cold
     - 16
     - 0.503
     - 0.055
     - 0.523
     - 0.773
     - 0.355 / 0.221
     - 58.2
   * - ff, 1.08 V, 85 C
     - 25
     - 0.499
     - -0.019
     - 0.325
     - 0.616
     - 0.253 / 0.062
     - 42.8

Every row of the four corners is met. At the crossing the search headroom
falls to 0.062 V in the trials above the final code, where the swing passes
0.7 V and no longer fits the window, and XOUT's crest reaches into the DAC's
knee for a few microseconds. The DAC headroom row is judged at the four
corners only, so this is recorded here and not as a row.

At ss_cold the servo climbs from VSS for about 6 us after the step to a code
under 32 and then rings at about 300 kHz, each half-period about half the
one before (``servo`` bench, extracted core), so its loop is stable but
lightly damped there. A resistor in series with the loop capacitor was
first tried on the schematic with the whole capacitor behind it, where the
25 MHz ripple that reaches vb from the sink's gate was no longer filtered
and pushed vb the wrong way at ff_cold. The loop zero of 1.20 has a small
capacitor of its own on vb, and the ring at ss_cold is about as before.

1.15 Servo through a diode-connected sink
-----------------------------------------

The first servo drew the lift through a diode-connected NMOS (128 um at
0.3 um) from XIN, with the error amplifier on its source. At ss_cold and
code 20 it limit-cycled with a period of about 2.2 us, XOUT running from
0.04 to 1.11 V, and at the ff, 1.08 V, 85 C crossing it saturated with
XOUT's mean at 0.478 V against its 0.648 V target (plain ngspice runs as in
1.14). By estimate the loop crossed near 1 MHz, where the bias network of
the feedback resistor, C1, C2 and the amplifier's gm rings on its own (about
1 MHz at a Q of 4 by hand), and a diode whose gate is XIN itself can only
conduct when XIN's crest passes its threshold, which at the crossing it
barely does.

Fix: the sink's gate rides on XIN through a capacitor with its own DC bias
(1.14), and the loop capacitor grew to 12 pF of PMOS gate with an amplifier
tail of 0.16 uA.

1.16 Servo sink on through full code
------------------------------------

The first cut of 1.14 held vb at the full-code lift bias while CODE5 was
high. The 12 um sink then carried 20 uA at rest on top of the fixed sink's
4 uA, XOUT sat at VDD through full code and the crystal never started
(plain ngspice run at tt as in 1.14). The next cut held vb at a replica of
the sink at the amplifier's tail current, where it barely conducts at rest.
At full-code swing, though, its gate's crests alone turned it on, so XOUT
rose above VDD during the search at every corner (the search headroom read
-0.08 to -0.10 V) and at ss_cold the code-32 trial read low and the search
froze at code 63 (``signoff sim signoff/aurvex.toml calibrate`` at the four
corners on commit 80ca2b0, extracted core).

Fix: a switch in the sink's source opens while CODE5 is high, and vb waits
at VSS. The first code under 32 comes with the swing of the code-32 trial,
which needs about that bias, and the servo climbs as the swing falls.

1.17 Wider sink with a longer feedback resistor
-----------------------------------------------

A 16 um sink with the feedback resistor doubled to 20 um a segment halved
the lift current, but it pushed vb to 0.02 to 0.07 V, the bottom of the
amplifier's range, and with the fixed sink unchanged XOUT rose high and
the bias rang through the full-code phase (plain ngspice runs as in 1.14).
The feedback resistor stays at 10 um a segment and the sink at 12 um.

1.18 XOUT's crest after a trial's step
--------------------------------------

With 12 pF on vb the servo lagged the envelope after each upward step of
the search. The sink's current grows with XIN's swing, so XOUT's average
rose with the envelope until the servo caught up, and its crest reached
1.13 V at tt and 1.28 V at ff_cold after the step from code 16 to 24, 0.07
and 0.04 V under VDD (plain ngspice runs as in 1.14, the codes of a tt
search). Doubling the error amplifier's speed (6 pF) kept the crest at
1.08 V at tt, and 6 pF with the target lowered from 0.6 to 0.56 VDD kept it
at 1.04 and 1.15 V. The same 6 pF with twice the tail current, four times
the first speed, cut the step's crest only to 1.06 V at tt and overshot at
the first code under 32 (1.30 V at ff_cold). At ss_cold the crest still reached 0.96 V, 0.12 V
under VDD, because the window of 1.14 is all but used by a 0.7 V swing at
1.08 V. On the extracted core the search headroom at ss_cold read 0.145 V
with the target at 0.56 VDD (``calibrate`` at the four corners, commit
ef1eb64), and 0.161 V at 0.54 VDD (commit a35d187), where the floor kept
0.332 V.

1.19 Swing after the freeze at the fast, hot corner
---------------------------------------------------

On the core with the XOUT level servo a part calibrated at ff_cold (code
16, 0.505 V) reads 0.349 V at ff, 1.32 V, 85 C and 0.359 V at ff, 1.08 V,
85 C, against 0.400 to 0.419 V on the cascoded core before the servo
(``make drift`` on commit a5671d4, Aurvex datasheet, section 9). The slow
and typical corners drift less than half as much as before. Out of the rail
the swing follows the DAC current, and at the fast corner the swing that a
given current buys falls with temperature. At 85 C the servo's sink also
carries part of its current back into XIN at the troughs (8.9 against
24.8 uA forward at the ff, 1.08 V, 85 C crossing in the schematic runs of
1.14), which loads the crystal. The two causes were not separated by a run.
A longer feedback resistor would halve the sink's current (1.17), and the
re-search on demand of Aurvex architecture, section 9.5, remains the
remedy, so the drift stays in ``signoff/pending`` with its figures.

1.20 Servo ring at the fast, hot, low-supply crossing
-----------------------------------------------------

At ff, 1.08 V, 85 C with bcs passives the XOUT level servo of commit
1fabc39 did not settle at a high DAC current. The servo bench at code 29,
about 290 uA from 10 uA of IREF, read a ripple of 116.5 mV there against
3.8 to 4.4 mV at the four corners at code 18 (``signoff sim
signoff/aurvex.toml servo --corner ff_cold --at temp=85 --at vdd=1.08 --at
code=29``, extracted core), with XOUT's cycle mean swinging from 0.49 to
0.84 V and back over a period of about 11 us.

A plain ngspice copy of that run with vb held by a source showed the cause.
At vb = 0.25 V XOUT's mean kept rising as the swing fell, and a 10 mV step
of vb ran XOUT to VDD within 6 us and stopped the oscillation. There a
smaller swing makes the sink draw more, and XOUT's level sets the swing
through the DAC's and the cascode's knees. The sink's reverse current at
XIN's troughs is the likely reason, since a larger coupling capacitor,
which cuts it, damps the ring on its own (table below). That slow mode, on
the crystal's envelope time, was left almost undamped by the servo's
integrator.

Fix: a resistor of 0.15 Mohm in series with the loop capacitor, 1 pF of its
own on vb, and the coupling capacitor raised from 0.5 to 1.5 pF, so that the
sink's gate follows XIN into its troughs and little current flows back. The
servo target moved from 0.54 to 0.52 VDD, because the larger coupling and
the proportional path raised XOUT's crest in the search's trials at ss_cold
(search headroom 0.137 V against the 0.15 V limit at 0.54 VDD). The
coupling capacitor's plate is all antenna on the sink's gate, and at 2 pF
it broke the kit's antenna ratio, so it stays at 1.5 pF.

The variants below were tried as plain ngspice copies of the servo bench
runs with the extracted netlist of commit 1fabc39 edited (a 0.7 Mohm
resistor drawn as 120 um segments, 0.15 Mohm as 25 um), at code 29 at the
crossing and at code 18 at the corners. The ripple is the servo row's
figure.

.. list-table::
   :header-rows: 1

   * - Loop
     - Crossing (mV)
     - tt (mV)
     - ss_cold (mV)
     - Result
   * - integrator alone, 0.5 pF coupling
     - 116.5
     - 3.8
     - 3.8
     - rings at about 90 kHz at the crossing
   * - 0.7 Mohm and 0.5 pF on vb, 0.5 pF coupling
     - 3.3
     - 335
     - 607
     - limit cycle near 670 kHz at tt, ss_cold and ff_cold, where the proportional part crosses over near the bias network's ring
   * - 0.15 Mohm and 1 pF on vb, 0.5 pF coupling
     - 36.4
     - 3.8
     - 4.7
     - the crossing still rings
   * - integrator alone, 2 pF coupling
     - 4.5
     - 3.7
     - 11.6
     - ss_cold rings
   * - 0.15 Mohm and 1 pF on vb, 2 pF coupling
     - 3.9
     - 3.6
     - 4.3
     - taken, with 1.5 pF coupling

The search headroom at ss_cold was the figure that moved the target. With
the fix at 0.54 VDD the calibrate runs read 0.137 V there (``signoff sim
signoff/aurvex.toml calibrate`` at the four corners, extracted core), and a
plain ngspice copy of the servo bench stepped from code 16 to 24, as the
search steps at ss_cold, put XOUT's crest at 0.930 V against 0.914 V on
the core before the fix and 0.910 V with the target at 0.52 VDD. In the
clean-clone run of ``.ci/run`` on commit 6320bb1 the servo row reads 3.3 to
4.6 mV at the four corners and 4.5 mV at the crossing, the search headroom
0.157 to 0.229 V and XOUT's lowest point 0.311 to 0.499 V. At the crossing
the calibration freezes code 20, and XOUT's cycle mean settles within
about 10 us of READY (Aurvex corner crossings, section 2.1). The servo's
loop capacitor fault still makes the loop limit-cycle at ss_cold and
ff_cold (277 and 135 mV in the same run). The swing after the freeze of a part calibrated at ff_cold rose
from 0.349 to 0.376 V at 85 C and 1.32 V, since less of the sink's current
flows back into XIN, the landing misses fell from 17 to 13 of 195, and the
model agreement at ss_cold from 18.82 to 18.51%.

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

2.9 Testbench read of CODE at READY
-----------------------------------

With READY and CODE leaving the same clock edge through their own
isolation gates, the testbench read CODE in the time step in which READY
rose and saw the code one LSB high in 34 checks. The check now reads CODE
1 ns after READY.

2.10 Operating point of the switched supply
-------------------------------------------

With PD high VDDL floats, and the operating point at ss and -40 C stayed
in gmin and source stepping for over three minutes. The wake-up bench
starts from ``uic`` with VDDL discharged and lets the logic settle while
PD is high.

2.11 Calibrate time step
------------------------

A 1 ns maximum step against 0.4 ns at tt froze code 24 instead of 21 and
moved XIN from 0.580 to 0.549 V peak-to-peak, over the 1% allowed, and it
was not faster (21 against 23 minutes, plain ngspice, schematic core). The
bench keeps 0.4 ns.

2.12 Bypass bench run time
--------------------------

Each 1 ns edge of the tester clock rings the package model at GHz, so the
three 2 us bursts of the bypass bench took about 200,000 time points while
the stopped windows took a few hundred. The first burst now runs 32 cycles
and the other two 5 cycles, and the bench takes under 2 minutes at tt with
the same figures (``signoff sim signoff/aurvex.toml bypass --corner tt``).

2.14 Single-code threshold deck at ss_hot
-----------------------------------------

The corner threshold row now reads the single-code deck of the mismatch
row, and the three-code deck of 2.5 is gone. The single-code deck's 7 us
record ended before the comparator tripped at ss_hot, so that run printed
no figure. Code 32 grows slowest of the search codes that settle above the
threshold, and at ss_hot it trips only at 7.06 us. The deck now runs to
9 us, as the three-code deck did. The figures at tt, ss_cold and ff_cold
are the same in both records (``signoff sim signoff/aurvex.toml
detector_threshold_single`` at each corner, extracted core, detector and
comparator from their schematics).

2.15 Startup bench at the calibrate bench's settings
----------------------------------------------------

The startup bench ran at a 0.1 ns largest step under the reltol of 1e-4
that signoff/aurvex.toml sets for every bench. Moved to the calibrate
bench's 0.4 ns step and reltol 1e-3, it delayed the XIN start by 1.7%,
over the 1% allowed, so a 0.2 ns step with reltol 1e-3 was run as well.
The three runs below are ``signoff sim`` runs of copies of the deck at tt
with ``rusage all`` added (extracted core, detector, comparator and squarer
from their schematics, run folders ``build/bench/startup_old_tt``,
``startup_new_tt`` and ``startup_c2_tt``), each beside other simulations
on the machine.

.. list-table::
   :header-rows: 1

   * - Step, reltol
     - xin_start_us
     - clk_start_us
     - Accepted time points
     - CPU (s)
     - Wall (min)
   * - 0.1 ns, 1e-4
     - 8.5016
     - 1.4990
     - 177,270
     - 419
     - 7.5
   * - 0.4 ns, 1e-3
     - 8.6499 (+1.74%)
     - 1.5001 (+0.07%)
     - 49,216
     - 153
     - 2.9
   * - 0.2 ns, 1e-3
     - 8.5231 (+0.25%)
     - 1.4992 (+0.01%)
     - 85,157
     - 172
     - 2.9

The bench now runs at 0.2 ns and reltol 1e-3. Most of the shift at 0.4 ns
comes from the step rather than from reltol, because reltol 1e-3 at 0.2 ns
moved the XIN start by only 0.25%. Gear's numerical damping at 0.4 ns reads
as an ESR about 5% high on the Q 400 crystal, which slows the growth of XIN.

2.16 Wake-up bench run time
---------------------------

The wake-up bench simulated 3.3 us of the routed logic (2,789 MOSFETs) at a
0.2 ns largest step by backward Euler. At tt its run took 1,021 s for
19,378 accepted time points and 51,251 Newton iterations, 83% of it in
device evaluation. Nearly every point sat at the step limit, so the cost
followed the simulated time and the largest step.

The record is now 1.4 us. CLK runs at 4 MHz, PD falls at 50 ns, the release
follows at 500 ns, the 200 ns PD pulse ends at 850 ns and the release
returns at 1.25 us. Both settling windows (449 and 349 ns) are longer than
the 250 ns limit, and the fifteen checks are those of the 3.3 us record.
A uniform largest step of 1 ns stopped with a time step too small at node
VDDL at ss_cold during the header turn-on (62.5 ns), and one of 2 ns at the
release edge (500 ns). The deck therefore runs at up to 2 ns and sets
breakpoints every 0.5 ns for 6 to 40 ns after each PD edge and each rising
CLK edge, which hold the step there at 0.2 ns or less. reltol 1e-3 in place
of 1e-4 gave the same figures at ss_cold in about half the CPU time. Trials
with trtol 1 at a uniform 1 ns or 2 ns step ran for over 15 minutes at
ss_cold and were stopped.

The runs below are ``signoff sim`` runs of copies of the deck with
``rusage all`` added, on the routed netlists, with run folders under
``build/bench``. The time is ngspice's own elapsed time, each run on a core
of its own. The last deck is the one kept, with breakpoint windows
after the falling CLK edges left out.

.. list-table::
   :header-rows: 1

   * - Record and step
     - Corner
     - Accepted points
     - All points
     - Iterations
     - Time (s)
   * - 3.3 us, 0.2 ns (``wakeup_old_tt``)
     - tt
     - 19,378
     - 21,738
     - 51,251
     - 1,021
   * - 1.4 us, 0.2 ns (``wk_t02_ss_cold``)
     - ss_cold
     - 9,948
     - 12,278
     - 32,650
     - 604
   * - 1.4 us, 2 ns, windows at every CLK edge, reltol 1e-4 (``wk_win_ss_cold``)
     - ss_cold
     - 5,659
     - 7,946
     - 24,067
     - 431
   * - The same at reltol 1e-3 (``wk_win_r3_ss_cold``)
     - ss_cold
     - 3,467
     - 3,935
     - 11,228
     - 230
   * - 1.4 us, 2 ns, kept windows, reltol 1e-3 (``wk_fin_ss_cold``)
     - ss_cold
     - 2,514
     - 2,982
     - 9,437
     - 175
   * - The same (``wk_fin_3``)
     - tt
     - 2,507
     - 2,965
     - 8,968
     - 166
   * - The same (``wk_fin_3``)
     - ss_hot
     - 2,431
     - 2,842
     - 8,681
     - 170
   * - The same (``wk_fin_3``)
     - ff_cold
     - 2,586
     - 3,093
     - 9,348
     - 175

Every run above met both rows. VDDL settled in 11.6, 17.6, 16.6 and 7.5 ns
at tt, ss_hot, ss_cold and ff_cold in the kept deck, against 11.8, 17.9,
16.8 and 7.6 ns in the 3.3 us record.

2.17 Calibrate bench by the trapezoidal method
----------------------------------------------

The trapezoidal method does not damp the crystal, so a calibrate run could
take a larger step cap. One run at tt with the trapezoidal method and a
0.8 ns cap (``signoff sim``, core with the enable NAND still in its bit
drivers, commit bdc9795, about seven other simulations on the machine) took 24.5
minutes, with 430,785 accepted and 177,168 rejected time points and 2.02
million iterations. It froze code 19 at 0.559 V and 24.988 MHz, against code
20 at 0.564 V and 24.980 MHz under Gear. The Gear run on the old core had
547,750 points, and on the core without the NAND (commit 235a1de) Gear took 17.4 to 22.3
minutes a corner (ss_hot with 512,131 accepted and 132,728 rejected points,
ff_cold with 608,916 and 195,160). The rejected points of the edges in the
squarer chain take back what the larger cap saves, so the bench stays on
Gear at its 0.4 ns cap.

2.18 Crystal drive during the search
------------------------------------

The locked drive row reads the motional current over the last microsecond
of the calibrate record, long after the freeze, so it could not fail for a
drive that only the search reaches. At tt XIN passes 0.58 V peak-to-peak
8.0 us after the enable edge, but the full-code wait holds code 63 until
12.6 us after it, and XIN grows meanwhile to 1.02 V peak-to-peak.
``bench/measure.py`` now also prints the largest ESR times mean-square
motional current over any four crystal cycles (160 ns) from the enable
edge to the rising edge of READY, with the time of that window's centre.
Each step is weighed by its length, since the steps range from under a
picosecond at the switching edges to the 0.4 ns cap and a mean over the
samples would favour the edges. The project row ``search_peak_drive`` holds the
figure to the crystal's 100 uW at every corner. The calibrate bench at the
four corners (``signoff sim``, extracted core, commit 5644121) read 77.0,
73.7, 87.3 and 87.7 uW at tt, ss_hot, ss_cold and ff_cold, each 12.6 us
after the enable edge, in the last cycles before the code-32 trial. The
drive after the freeze is 20.6 to 30.3 uW.

2.19 Peak drive window ended at the freeze
------------------------------------------

The peak-drive row read the calibrate record from the enable edge to the
rising edge of READY, so it could not fail for a drive that comes after the
freeze or outside the search, such as the held-reset drive of 2.20.
``bench/measure.py`` now takes every four-cycle window from the enable edge
to the end of the calibrate record, with the same exact integration of each
piecewise-linear step. The row's figures in the datasheet are still those
read up to the freeze on commit 5644121.

2.20 Crystal drive with the search held in reset
------------------------------------------------

With RESET_N held low and PD low the search sat in reset at code 63 while
the core ran, so the crystal settled at full code, about 1.2 V
peak-to-peak and 108 uW at tt, over its 100 uW rating. The always-on part
now holds CODE[4:0] low in that state, so the core runs at code 32.

The held-reset bench (``bench/held_reset.sp``) runs the whole circuit with
RESET_N and PD low from the start and the search logic by d_cosim, so that
the code comes from the logic itself. Its post step fails unless the code
reads 32 throughout and the drive of the last microsecond lies within 1% of
the microsecond before. With no enable edge, the bias generator's start at
1 us kicks the crystal. The same deck with a 50 us record (``signoff sim``,
extracted core, ff_cold and tt) settled at 46.6 and 43.4 uW. At ff_cold the
change between microseconds first fell under 1% at 20 us, where the drive
was still 2.4% under its 50 us value, so the record ends at 30 us. On that
record (``signoff sim signoff/aurvex.toml held_reset``, commit 2e8ffab) the
drive settles at 43.4, 41.0, 48.7 and 46.5 uW at tt, ss_hot, ss_cold and
ff_cold, under half the rating. The row was first meant for ff_cold alone,
on the view that the fast cold corner gives the largest drive at a fixed
code, but ss_cold gives 4.8% more at code 32, so the row runs at ss_cold.
The run at ff_cold took 5.5 CPU-minutes (324 s user and 3 s system time
from ``/usr/bin/time`` around ``signoff sim``, with other simulations on
the machine), and the run at ss_cold 4.3 minutes of wall time on one core,
from its run folder.

2.21 Comparator false high read at its first fall
-------------------------------------------------

The comparator's false high after the enable edge comes as two pulses at
every corner, at tt from 0.08 to 0.17 us and from 0.44 to 0.62 us after PD
falls. The first fall of CMP therefore reads 0.17 us instead of 0.62 us,
and the margin of the two-sample rule would read 0.39 to 0.67 us too large
at the four corners. The startup bench's post step takes the last fall of
CMP within 3 us of the enable edge, reads 0 when CMP never goes high there,
and fails when CMP is still high at 3 us.

2.22 Step tolerance of the calibrate bench
------------------------------------------

The d_cosim device and its bridges make ngspice lower trtol from 7 to 1 for
the whole calibrate circuit, and the calibrate runs set the critical path of
CI. ``set xtrtol`` was tried on plain ngspice copies of the calibrate decks
of the clean-clone run of cb320e6 (the search that held full code for
1.5 N), and every figure was compared with that run. At 3, tt lost 19% of
its 547,369 time points with XIN 0.36% and the drive 0.67% lower, and
ff_cold 22% with 0.40% and 0.89%. At 5 the drive fell by 0.99% at tt and
1.07% at ff_cold. At ss_cold, though, the code froze at 22 instead of 21
at 3 and at 2 alike (XIN 0.637 V against 0.623 V), because the bit-0 trial
of that search read XIN within a few millivolts of the threshold. The
trapezoidal method at 7 cut tt to 325,892 points but froze code 19 and
moved the supply current by 4%. Any step error can flip a trial that close
to the threshold, so the tolerance was judged again on the present search,
with the deck at trtol 1 and at 3 run at every corner.

On the search from the first trip every corner froze the same code at 3 as
at 1, and every figure stayed within 1%. The deck therefore sets
``xtrtol=3``, and Aurvex bench run times, section 3 gives the points,
times and figures of both runs. The calibrate runs then took 14.2 to 17.1
minutes a corner, and the 15-minute aim is missed at tt, ss_cold and
ff_cold. The matrix solver is not a lever either, since KLU took 4% less
CPU time than Sparse 1.3 over the first 12 us at tt.

2.23 Calibrate at ff_cold on the schematic cascode
--------------------------------------------------

The calibrate run of the schematic core at ff_cold (``signoff sim
signoff/aurvex.toml calibrate --schematic``, commit aaf375b) stopped at
13.60 us with a time step too small. The stop came at a CLK edge during the
bit-4 trial, at code 16, while XOUT sat at the bottom of its swing, 2 mV
below VSS, with both amplifier devices in triode. Plain ngspice copies of
that run to 13.7 us stopped at the same point with the deck as it is, and
ran through with ``xtrtol`` at 1, or with abstol 1e-11 and vntol 1e-5. With
gmin at 1e-11 the full record stopped later, at 15.85 us. The extracted
core, which every bench simulates, ran the whole record at all four corners
(``signoff sim signoff/aurvex.toml calibrate``, commit 5bb79da).

Fix: none. The deck is unchanged, and no schematic figure of the cascoded
core is given at ff_cold. The stop is a hazard of the integration at a
tolerance of 3, so a later change to the core can bring it back on the
extracted netlist, where the whole run would then fail and show it.

2.24 DAC headroom read during the bias transient
------------------------------------------------

The first ``dac_headroom`` figure took the highest XOUT from the enable
edge to the end of the calibrate record and read 0.003 to 0.070 V at the
four corners, against 0.15 V (clean-clone run of ``.ci/run`` on commit
48c2544). Every minimum lay within 2 us of the enable edge, where XOUT
rises toward VDD while the amplifier's gate and the cascode gate charge,
before any swing. From the time XIN first swings 0.1 V peak-to-peak (2.8
to 4.0 us after the enable edge) the same records give 0.28 to 0.59 V,
smallest at ss_cold during full code (``bench/measure.py`` rerun on that
run's waveforms). Fix: the figure is read from that time on, so it judges
the top of the swing as intended.

2.25 Model drive table under the XOUT level servo
-------------------------------------------------

The model's drive table is measured by the model bench with a current in
place of the motional arm, stepped through seven levels of 0.5 us each at
codes 8, 16, 24, 40 and 63. Below code 32 the XOUT level servo of the core
climbs from VSS after the enable edge and takes about 10 us to settle after
a change of swing (1.14), so the staircase reads the core before its servo
has settled. In the clean-clone run of ``.ci/run`` on commit d6c0719 the
model's settled XIN then differed from the transistors' by 2.99, 10.77,
18.82 and 2.67% at tt, ss_hot, ss_cold and ff_cold, against the 10% of the
model agreement row, which had read 4.6 to 7.6% on the core before the
servo. Levels long enough for the servo to settle at every step would make
the three servo codes about 15 times longer to simulate, far past the run
budget. The row stays open in ``signoff/pending`` with these figures until
the drive table is measured in a way that the servo can follow, for
example from settled runs at each code.

2.26 DAC step bench under the XOUT level servo
----------------------------------------------

On the first layout with the servo, ``dac_step`` read -6.5 to -23.8 uA
over its ten samples against at least 1 uA, and -17.7 uA on the schematic
(``signoff run signoff/core.toml`` on the first servo layout, before it
landed as commit 80ca2b0).
The bench holds XOUT at 0.40 V, under the servo's target, so at code 31 the
servo drove the sink's gate up and pulled XIN to about 1 mV, cutting off
the amplifier, while at code 32 the sink was off and XIN rose to 0.17 V.
The amplifier's current then swamped the DAC's step. Fix: the bench holds
XIN at VSS as well, so the amplifier is off at both codes and the step is
the DAC's alone. With the thick-oxide clamp drawn, one mismatch sample at
tt then found a false operating point with the servo's sense node near
1e14 V, since that node hangs on rhigh alone at DC. A nodeset at half of
XOUT fixes it, and the ten samples read 10.2 to 13.3 uA in the clean-clone
run on d6c0719.

3 Layout
========

3.1 First DRC run of the core
-----------------------------

The first ``signoff run signoff/core.toml`` failed DRC. 328 contacts were
off the 5 nm grid, ring contacts lacked the 0.07 um active enclosure
(Cnt.c, Cnt.g2), the Metal1 of each guard ring was drawn in four pieces with
0.04 um gaps (M1.b), and one port spine was under the Metal2 minimum area
(M2.d). Every coordinate now snaps to 5 nm, contact arrays sit 0.07 um
inside their active, ring sides overlap and spines are at least 1.4 um
long.

3.2 Rule bench without the netlist
----------------------------------

signoff refused the first rule bench because its command did not read
``$SIGNOFF_NETLIST``. ``layout/rules.py`` now takes ``--netlist`` and fails
unless that netlist holds the cell of the GDS.

3.3 Extracted core in the whole-circuit run
-------------------------------------------

The extracted core holds 195 transistors against 71 in the schematic,
because each DAC unit and each of the 36 dummy units is its own device. The
calibrate bench took 44 minutes at tt on it against 23 on the schematic
(``signoff sim signoff/aurvex.toml calibrate --corner tt``). In the first
clean-clone CI run on the extracted core, with up to 16 ngspice runs on
eight cores for part of the time, calibrate passed its 90-minute limit at
every corner and the three-code threshold deck its 15-minute limit. The
whole-circuit benches were therefore put back on the core's schematic for
a time, with the item listed in ``signoff/pending``.

Cause: not the wiring capacitance but the device count. Every PSP device is
evaluated at every time point, and Magic writes each amplifier and DAC
finger as its own device, dummies included, where the schematic has one
instance with ``ng`` fingers or a few repeated units.

Fix: ``make pex`` runs ``signoff extract`` and ``layout/merge_parallel.py``,
which writes the same extracted circuit with parallel fingers (same model,
W, L, gate, bulk and pair of source/drain nets) as one instance with
``m`` = their count and the mean junction areas, and leaves out the 36
dummies whose four terminals all sit on VDD. The 681 wiring capacitors stay
as Magic wrote them. ``signoff/aurvex.toml`` names this netlist in the
core's ``extracted`` key, so signoff matches it against the schematic
before the benches use it. The kit's mismatch models scale their sigma by
``1/sqrt(m W L)``, so a merged device draws the mismatch of its whole width.
The merged netlist has 71 devices; the negres bench at tt gives 444.39 ohm
on it and on Magic's netlist alike (against 449.27 on the schematic), and
the startup bench at tt took 628 s on it against 579 s on the schematic,
the two runs side by side while a CI run used the other cores.

3.4 Planted circuit fault on the extracted core
-----------------------------------------------

The first planted circuit fault edited the IREF diode in ``spice/core.sp``.
Once the benches simulate the extracted core, that edit no longer reaches
any run, so the fault moved to the detector's offset resistor, which is
still simulated from its schematic.

3.5 Latch-up fault after the logic rows shrank
----------------------------------------------

Once the bit drivers lost their enable NAND, the logic NMOS row held 16
devices instead of 29 and the core became 51.2 um wide instead of 76.6 um.
The planted fault that drew this row without its substrate ties then gave no
LU.b violation, because every device of the shorter row lies within 20 um of
a tie of the amplifier row, so the fault check of ``signoff run
signoff/core.toml`` failed. The fault now leaves the pSD implant off the
substrate ties of the NMOS rows, which turns each of them into N+ active. On
this layout the rule script then finds 21 violations (the logic NMOS row,
the far end of the amplifier row and the untied taps themselves), and the
fault check passes. Drawing both NMOS rows without ties gave 16.


2.13 Replica probe in the calibrate bench
-----------------------------------------

After the detector was rebuilt, the calibrate bench probed the replica sink
as ``v(xana.xdet.ref)``. REF is a port of the detector, so ngspice names
that net after the analog top (``xana.ref``), and the measure failed at
120 us, which voided the run. The bench now probes ``v(xana.ref)``.

3.6 Two fault builds of the layout side by side
-----------------------------------------------

In the clean-clone run of ``.ci/run`` on commit d6c0719 the build of the
``cascode_bias_resistor`` fault failed while the ``servo_loop_capacitor``
fault was built beside it, so that fault gave no figure. The kit's PCell
library preprocesses each of its device modules into the temporary folder
under a fixed name, loads it and deletes it, and the second build found
its file gone. Fix: ``make layout`` gives each build a temporary folder of
its own under ``build/``, so the copies that the fault checks build in
never share one.

4 Model, routed logic and datasheet sweeps
==========================================

4.1 Model logic stayed unknown
------------------------------

The first closed-loop model run returned an unknown code. RESET_N and PD
were given their levels where they were declared, so their edges at time
zero came before the asynchronous reset processes of the RTL were waiting.
The model now drives the pins from 1 ns on.

4.2 Drive table read before the bias had settled
------------------------------------------------

The first characterisation started its current levels 0.6 us after the
enable edge. At the low codes the bias had not settled, and code 8 read a
negative resistance of 77 ohm instead of 149 ohm. Every code now starts at
0.9 us. A rounding error in the last analysis window, which ended past the
stop time, is avoided by running each deck 20 ns longer.

4.3 Step size of the transistor comparison
------------------------------------------

A 0.5 ns maximum step moved the settled XIN of the 41 us transistor run at
tt from 0.547 to 0.535 V (2.2%), so the comparison keeps the 0.4 ns step of
the calibrate bench.

4.4 Model records started from a relative path
----------------------------------------------

The first ``make model-records`` run failed all 44 cases, because vvp was
started in each run folder with a relative path to its program. The script
now passes absolute paths.

4.5 Kit cells left unpowered by the flow
----------------------------------------

Marking the hand-placed kit cells (clock gate, isolation gates) as fixed
made the flow skip their supply connections, and the clock gate of the
search FSM had no VDD or VSS in the routed netlist. The SPICE writer found
it. ``flow/keep_cells.tcl`` now connects the supplies first, and the writer
fails on any open supply pin.

4.6 Always-on block and the flow
--------------------------------

The always-on part is too small for the platform's power grid (PDN-0185),
so it is placed at 6% utilisation. Hold repair crashed (RSZ-3009) on the
path from an input through a protected AND gate to an output. CODE and
READY, which go to the analog blocks, now get a maximum output delay only,
and RESET_N, PD, BYPASS and ALIVE are false paths into the release
synchroniser. The flow also put a VDD buffer on ALIVE, whose input floats
in power-down, so the always-on block gets no port buffers.

4.7 Code 32 at the shortest waits
---------------------------------

At WAIT 1 and 2 the FSM bench's target code 32 froze at 31, because the
short bit-5 wait can not resolve a trial just under the threshold after the
fall from full code. The calibrated codes lie between 16 and 24 at the four
corners, so the bench sweeps its targets up to 31.

That bench ran an envelope far faster than the crystal's, and its limit of
31 hid the same fault at the crystal's own time constant. It was replaced
(section 4.12).

4.8 Wake-up bench on the routed netlists
----------------------------------------

On the routed netlists ENABLE rises above half supply for about 0.1 ns
while the bench's VDD steps up at time zero, with PD high and VDDL off, and
the release measure took that bump for the release. Started at the enable
edge, the measure passed at tt. The runs then stopped with a time step too
small at node PD at the release edge, at ss_hot and ss_cold (1.5 and
3.0 us) with PD driven through 200 ohm and 20 fF, and at tt with 2 kohm and
50 fF, where the ss corners completed with every check met. A larger PD
load and a shunt capacitance on every node did not help. The wake-up bench
therefore simulated the synthesised netlists for a time, where it completes
at every corner, and the routed wake-up was listed in ``signoff/pending``.
The power-down bench simulates the routed netlists.

Later runs, each a ``signoff sim`` of the wake-up bench on the routed
netlists or a plain ngspice copy of its ss_cold deck, moved the stop from
node to node. With PD driven straight by its source the ss_hot run
completed, and tt and ss_cold stopped at node BYP (200 ohm, no capacitor) at
the release edge. With every pin driven straight tt completed, and ss_cold
stopped at node VDDL at the first release edge (1.0 us). At ss_cold an
iteration limit of 100 per time point, gmin steps with a lower abstol, a
larger gmin with rshunt, trapezoidal and second-order Gear integration (the
last two stopped at the header turn-on) all stopped as well. A largest
time step of 0.2 ns instead of 1 ns ran through at every corner; 0.5 ns
stopped at tt (PD rising, 1.85 us) and ss_cold (1.5 us).

Cause, as far as these runs show: the stop follows the largest step that
the solver takes into the clock and PD edges of the routed logic, whose
clock tree and repair buffers draw their current from VDDL at once, not a
node of the circuit; the node that ngspice names is the one with the
largest error at that step. Fix: the
bench drives its pins straight by their sources, takes the release from
the enable edge on (ENABLE of the routed netlist rises for about 0.1 ns
while VDD steps up at time zero) and limits the step to 0.2 ns. On the
routed netlists it then met both rows at the four corners: VDDL settles in
11.8, 17.9, 16.8 and 7.6 ns at tt, ss_hot, ss_cold and ff_cold, with a droop
of 27, 22, 21 and 33 mV, and no wake-up error (``signoff sim
signoff/aurvex.toml wakeup --corner tt,ss_hot,ff_cold`` and the plain
ngspice run at ss_cold). A run took about 17 minutes a corner in those
design runs and about 20 in the clean-clone CI run on commit aec3c22,
against 6 on the synthesised netlists.

4.9 VDDL droop with the clock tree
----------------------------------

The routed search logic holds nine sg13g2_buf_4 clock-tree buffers and 33
buffers from repair. With the 2.4 pF decoupling, VDDL dropped by 27 mV at tt
and 21 to 33 mV at the other corners under the running search on the
routed netlists, against 3 to 5 mV on the synthesised netlists and a 20 mV
aim of the plan. No row holds the droop, and 33 mV is far inside the noise
margin of the kit cells, so the decoupling stays at 2.4 pF. A trial with
4.8 pF in two plates stopped at tt and ss_cold with a time step too small
(see 4.8) and gave no figure.

4.10 Routed power-down current
------------------------------

On the routed netlists the power-down current at ff_cold, 1.32 V and 85 C
is 0.333 uA against 0.300 uA on the synthesised netlists. The flow's
buffers (an sg13g2_inv_4 on PD among them) leak on VDD. The row's limit is
1 uA.

4.11 Negative resistance at large loads
---------------------------------------

At full code the negative resistance falls with load capacitance above 9 pF
and is under 250 ohm (five times a 50 ohm ESR) above 16 pF at ss_hot (210
ohm at 18 pF, schematic, ``make datasheet-curves``). This is a limit of the
load that the core can drive with margin, not a failure at the specified
10 pF load, and it is stated in the datasheet.

4.12 FSM bench on an envelope no crystal has
--------------------------------------------

The FSM bench modelled the crystal envelope with time constants of 400 ns
at WAIT 1 and 1000 ns at WAIT 2, 5 to 13 times faster than tau0 = 2 Lm / R1
= 5.2 us of the Q 400 bench crystal, with a settled swing that rose by
0.04 V a code, and it checked the exact frozen code. Its sweep stopped at
target 31 (section 4.7), and it passed on a search that lands far from the
threshold at the crystal's own envelope.

The bench now settles the envelope with tau0 toward the settled swing of
the present code, which is where the model's Rn(A, code) of the drive table
at tt equals R1. A target t puts the threshold midway between the swings of
codes t and t + 1 through an extra comparator offset on the detector model,
the hold less reference margin of the measured curve at that level. Each
landing is judged in volts, and the settled swing of the frozen code less
the threshold must lie in -0.085 to +0.03 V. Every target from 1 to 62 runs at
WAIT 1, 2 and 3 (Q 400), and nine targets run at WAIT 9 with the Q 50,000
tau0 of 0.637 ms. The fast envelopes remain for the sequencing checks only.
Codes 1 and 2 do not start at tt, and the threshold of target 1 lies below
the detector curve's first point (0.030 V), where it is held.

The run ``signoff sim signoff/aurvex.toml fsm_bench --out build/fsm_sim`` on
commit 7af2349 (from the model, with the drive table of the extracted core) gave
0 failures in 1,001 sequencing checks and 36 of 195 landings outside the
window, listed in the following table. Each miss stays in the bench and is
counted by the project row ``fsm_landing_misses``.

.. list-table::
   :header-rows: 1

   * - WAIT
     - Misses
     - Targets
     - Error range (V)
   * - 1
     - 22 of 62
     - 3 to 6, 10, 11, 13, 19, 25, 36 to 46, 53, 56
     - -0.2236 to +0.0408
   * - 2
     - 10 of 62
     - 4, 36 to 44
     - -0.1907 to +0.0179
   * - 3
     - 4 of 62
     - 36 to 39
     - -0.1235 to -0.0045
   * - 9
     - 0 of 9
     - none
     - -0.0389 to +0.0052

That run took 23.9 s of CPU time. The planted early-freeze fault, applied
to a copy of commit 7220e1e, gave 255 failed checks in the same bench.

4.13 Landing misses of the tapered search at tau0
-------------------------------------------------

The misses of section 4.12 have three causes. The bit-5 trial waits 0.5 N
after the fall from full code (1.2 V peak-to-peak), which is 0.77 tau0 at
WAIT 2, so the envelope still reads above thresholds up to about 0.96 V.
Targets 32 to 44 freeze at 31, and from target 36 on that lies outside the
window. At the lowest codes one code moves XIN by
0.05 to 0.08 V, and after the 1 N bit-2 wait the envelope from code 8
(0.31 V) has not fallen below the threshold of target 4. At WAIT 1, N is
4 us, shorter than tau0, and every trial is judged before its envelope has
settled.

Other tapers were run in the same bench on copies of the RTL, with the
total wait raised to at most 8.5 N, which is 138 cycles or 69 us at WAIT 2
against the 70 us limit. The waits are given in half units of N, for full
code and bits 5 to 0. The bench's own READY checks expect 8 N, so they fail
in every 8.5 N run and only the landings are compared. The results are
listed in the following table (``tests/fsm/run_bench.sh`` on copies of
commit 7220e1e, whose bench and model are those of 7af2349).

.. list-table::
   :header-rows: 1

   * - Waits
     - Total
     - Misses, WAIT 1
     - Misses, WAIT 2
     - Misses, WAIT 3
     - Misses, WAIT 9
     - WAIT 2 error (V)
   * - 3 1 4 3 2 2 1 (landed)
     - 8 N
     - 22
     - 10
     - 4
     - 0
     - -0.1907 to +0.0179
   * - 3 2 4 3 2 2 1
     - 8.5 N
     - 15
     - 2
     - 0
     - 0
     - -0.1058 to +0.0179
   * - 3 3 4 2 2 2 1
     - 8.5 N
     - 22
     - 1
     - 0
     - 0
     - -0.1058 to +0.0237
   * - 3 2 4 2 2 2 2
     - 8.5 N
     - 23
     - 2
     - 0
     - 0
     - -0.1058 to +0.0237
   * - 3 2 3 3 2 2 2
     - 8.5 N
     - 17
     - 2
     - 0
     - 0
     - -0.1058 to +0.0150
   * - 3 3 3 3 2 2 1
     - 8.5 N
     - 17
     - 1
     - 0
     - 0
     - -0.1058 to +0.0235
   * - 3 2 4 2 3 2 1
     - 8.5 N
     - 16
     - 1
     - 0
     - 0
     - -0.0851 to +0.0237
   * - 3 2 3 3 3 2 1
     - 8.5 N
     - 15
     - 1
     - 0
     - 0
     - -0.0851 to +0.0179
   * - 3 3 3 2 3 2 1
     - 8.5 N
     - 17
     - 1
     - 0
     - 0
     - -0.0574 to +0.0319
   * - 3 3 4 1 3 2 1
     - 8.5 N
     - 25
     - 8
     - 0
     - 1
     - -0.1183 to +0.0596
   * - 3 3 4 2 3 1 1
     - 8.5 N
     - 19
     - 0
     - 0
     - 0
     - -0.0574 to +0.0251
   * - 3 3 3 3 3 1 1
     - 8.5 N
     - 17
     - 0
     - 0
     - 0
     - -0.0442 to +0.0251
   * - 2 3 4 3 2 2 1
     - 8.5 N
     - 13
     - 1
     - 0
     - 0
     - -0.1058 to +0.0179
   * - 2 2 4 3 2 2 2
     - 8.5 N
     - 14
     - 1
     - 0
     - 0
     - -0.1058 to +0.0150
   * - 2 3 4 2 3 2 1
     - 8.5 N
     - 14
     - 0
     - 0
     - 0
     - -0.0574 to +0.0237

The taper 3 3 3 3 3 1 1 (full code, bits 5 to 2 each 1.5 N, bits 1 and 0
each 0.5 N) lands every target at WAIT 2, 3 and 9, within -0.0442 to
+0.0251 V at WAIT 2 and -0.0389 to +0.0251 V at WAIT 3. No taper within
8.5 N lands every target at WAIT 1. The tapers that shorten full code to
1 N are not candidates. The transistors reach 0.7 V peak-to-peak 8.8 us
after enable at tt, so full code would still end near 9 to 10 us on the
comparator, and the freeze 7.5 N later would reach about 70 us. This is an
estimate from the startup figure, and no such run was made. The RTL
is unchanged. A new taper needs every calibrate row at every corner rerun,
and until then the datasheet states the range that the search resolves.

4.14 Load sweep board at the nominal load
-----------------------------------------

The load sweep kept its own copy of the board, whose factor on 15 and 22 pF
was solved with 2 pF of pad, package and IP input on each side. With
exactly 2 pF the product's 15 and 22 pF make 9.95 pF, not 10 pF, so the
sweep's 10 pF point held 15.08 and 22.12 pF and read 443.56 ohm at tt
against 444.59 ohm from the negres bench on the product's board. The sweep
now uses the board of ``bench/xtal.sp``, which takes the load as a
parameter and puts 2.095 pF on each side, the value at which 15 and 22 pF
make exactly 10 pF. The factor is applied as the capacitors' m, so the
default board keeps the exact values. Printed by ngspice with 17 digits,
C1, C2, Cm, Cpkg and Lm of the default netlist equal those of the old
``bench/xtal.sp``, and ``signoff sim signoff/aurvex.toml negres --corner
tt`` prints the same run log before and after (444.588 ohm, 12.5087 mS).
The sweep at tt moved as given below (``signoff sim signoff/aurvex.toml
negres_load --corner tt``, old deck at commit 0e34a61, new deck as
committed in 4274358, extracted core). The sweep in Aurvex datasheet,
section 6.1, and in the datasheet curves was then run again on the shared
board by ``make datasheet-curves`` on commit 14a719a.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Old factor (ohm)
     - Shared board (ohm)
   * - 6
     - 384.75
     - 381.57
   * - 8
     - 457.82
     - 457.29
   * - 10
     - 443.56
     - 444.53
   * - 12
     - 392.08
     - 393.48
   * - 14
     - 334.54
     - 335.90
   * - 16
     - 282.76
     - 283.92
   * - 18
     - 239.43
     - 240.39

4.15 Frozen-code deck without the supply vector
-----------------------------------------------

The first run of the frozen-code deck at tt and code 20 (commit 4274358)
saved XIN, the code pins and the motional current but not VDD, so the
measure that reads the supply for the code read-back failed, and signoff
voided the run although XIN and the drive had been printed. The deck now
saves VDD, and the run was repeated on commit b99b355.

4.16 Late freeze at 18 pF and ss_hot
------------------------------------

The calibrate bench at an 18 pF load and ss_hot (``signoff sim
signoff/aurvex.toml calibrate --corner ss_hot --at load_pf=18``, commit
4274358) froze code 59 at 77.1 us, over the 70 us limit, with its swing
(0.625 V) and drive (78.6 uW) inside theirs. The full-code phase lasts
until the comparator first reads XIN above the threshold. At 18 pF the
larger capacitance at XIN holds the full-code swing to 0.637 V
peak-to-peak, just over the 0.634 V threshold at ss_hot, so the first trip
came 25.1 us after the enable edge instead of about 12.6 us. The runs at 15
and 16 pF froze at 67.6 and 69.6 us. This is open. No change was made to
the design, and the datasheet limits the load to 16 pF.

4.17 Swing under 0.4 V after the freeze at the fast corner
----------------------------------------------------------

Code 16, which the extracted core freezes at ff_cold (ff, 1.32 V, -40 C),
gives 0.394 V peak-to-peak at ff, 1.08 V and 85 C in the frozen-code bench
(``signoff sim signoff/aurvex.toml frozen_code --corner ff_cold --at
code=16 --at temp=85 --at vdd=1.08``, commit b99b355), under the 0.4 V
floor, and 0.413 V at 1.32 V and 85 C. The code is frozen at the
temperature and supply of the enable edge, and at the fast corner the
swing of one code falls by 0.10 V from -40 to 85 C and by a further 0.02 V
from 1.32 to 1.08 V. This is open. A re-search on demand (Aurvex
architecture, section 9.5) would let a part that has warmed calibrate
again without a power-down, and is not built. The datasheet states the
drift in its section 9.

4.18 FSM bench on the search from the first trip
------------------------------------------------

Full code now ends at the comparator's first trip, read on two synchronised
samples in a row, and RESET_N low with PD low forces CODE[4:0] low (Aurvex
architecture, sections 4.3 and 9.7). The logic test, the FSM bench and the
planted early-freeze fault all still encoded the earlier search. The logic
test failed 60 of 277 checks, mostly freeze times of 8 N plus two cycles
and full code under RESET_N. The FSM bench failed every landing whose
full-code phase ended before 1.5 N. The fault's patch carried the old
two-flop synchroniser as context, so a strict apply refused it. The
expectations were moved to the new sequence, the patch context to the
three-flop synchroniser, and the bench now works out the end of full code
from its own record of the comparator at each search edge.

Two failures came from the detector model rather than the RTL. After the
enable edge the model's hold node charges faster than its reference, so
the comparator reads high from the edge for 0.19 to 1.35 us at thresholds
of targets 10 to 28 at the crystal's envelope. Where that ran into the
real trip, one of the two samples lay in it, and a check that took the
last rise of CMP as the trip failed. The bench check now follows the
samples themselves. In the fast-envelope case that was to show a
comparator that never reads high (target 63, 400 ns, WAIT 1), the same lag
on a rise 13 times faster than the crystal's kept CMP high from 0.8 to
2.7 us, below a threshold that full code never reaches, and full code
ended on it. That case stays, checked against the new sequence, and a
case at tau0 whose comparator is checked never to rise now holds full
code with READY low for 24 N.

The run ``signoff sim signoff/aurvex.toml fsm_bench --out
build/a_fsm_bench`` on commit 119458b (from the model, drive table of the
extracted core) gave 0 failures in 1,149 checks and 29 of 195 landings
outside the window: WAIT 1 targets 3 to 6, 10, 12, 13, 25, 36 to 48, 53
and 56, WAIT 2 targets 4 and 36 to 40, none at WAIT 3 or 9. A false high
on CMP for 0.94 us from PD falling, at six phases of PD against CLK, never
ended full code, and at the worst phase (PD 20 ns before a CLK edge) the
first sample came 1.02 us and the second 1.52 us after PD fell, 0.58 us
after the false high had ended. A false high of 1.12 us over the first
sample did not end it either. The planted early-freeze fault, applied to a
copy of commit 119458b, gave 269 failed checks in the same bench.

The taper of section 4.13 that landed every target at WAIT 2, 3 and 9
(trials of 1.5, 1.5, 1.5, 1.5, 0.5 and 0.5 N after full code, 7 N in all)
was run on a copy of commit 119458b with the bench's READY check set to
7 N. It gave 16 misses at WAIT 1 (targets 3 to 5, 10 to 13, 19, 20, 27,
28, 44, 45, 52, 53, 58) and none at WAIT 2, 3 or 9, within -0.0442 to
+0.0251 V at WAIT 2. Its freeze comes 116 cycles after the comparator's
rise at WAIT 2 (58 us) against 108 cycles (54 us) for the landed taper.
The RTL is unchanged.

4.19 Load range on the search from the first trip
-------------------------------------------------

The load range of the calibration (section 4.16, Aurvex datasheet,
section 6.3) was run on the earlier search, where a trip later than 1.5 N
ended full code one CLK cycle after it was read on one sample. Two samples
add one cycle, so the 16 pF run at ss_hot, which froze at 69.6 us, would
freeze at about 70.1 us, over the 70 us limit. The model records show the same
cycle: at WAIT 1, where the Q 400 model trips after 1.5 N, the freeze moved
from 34.3 to 34.8 us (``make model-records`` on commits before and after
the change, Model records, section 2). This is a count of CLK
cycles on the earlier run. The load runs were then made on the present
search (commits b40be6d and aa0e67b), and the 16 pF run at ss_hot froze at 70.1 us and
the 15 pF run at 68.1 us, as counted. The load range at ss_hot is therefore
up to 15 pF, and at tt up to 18 pF (69.6 us), in the datasheet's
section 6.3. The cycle is the price of the second sample, which keeps
0.56 us of margin over the comparator's false high at ss_cold.

5 Numerical integration and stability
=====================================

5.1 Damping of second-order Gear
--------------------------------

Second-order Gear (BDF2) applied to a sinusoid, y' = jwy with a step h and
theta = wh, solves (3 - 2j theta) y[n+1] = 4 y[n] - y[n-1]. Its
amplification factor per step is the larger root

.. code-block:: text

   z = (2 + sqrt(1 + 2j theta)) / (3 - 2j theta)

In each step the amplitude falls by \|z\| and the phase advances by arg z,
so a lossless resonator integrated this way has a numerical Q of
arg z / (-2 ln \|z\|), about 2 / theta^3 for small theta. Damping rates add,
so a resonator of quality Q is seen with 1/Q + 1/Q_num. The trapezoidal
method has \|z\| = 1 at every step. It keeps a growing mode growing and a
decaying one decaying, and only moves its frequency.

The table below gives the numerical Q from the formula at the steps and
frequencies that the benches use.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Step (ns)
     - Numerical Q
   * - 25 MHz
     - 0.1
     - 516,000
   * - 25 MHz
     - 0.16
     - 126,000
   * - 25 MHz
     - 0.22
     - 48,600
   * - 25 MHz
     - 0.4
     - 8,130
   * - 25 MHz
     - 0.5
     - 4,180
   * - 25 MHz
     - 1
     - 543
   * - 1.71 GHz
     - 0.05
     - 20.6
   * - 3.44 GHz
     - 0.05
     - 5.3
   * - 1.71 GHz
     - 0.01
     - 1,660
   * - 3.44 GHz
     - 0.01
     - 218

Below a Q of about 100 the figure depends on its definition. Counted as
2 pi times the stored energy over the energy lost in one numerical cycle,
the last four rows read 24, 9.0, 1,660 and 221.

The formula was checked on a ring-down of the Q 400 bench arm (128.9 uH,
322.3 fF and 50 ohm) closed by 10 pF, which has a Q of 406.4 at 25.09 MHz.
The 10 pF starts at 1 V, and Q is taken from the decay of the current peaks
between 2 and 22 us (plain ngspice, the arm alone, reltol 1e-4, maximum step
as given). The predicted Q combines 406.4 with the numerical Q at the
average step, which equals the cap except in the Gear run at 1 ns
(0.988 ns).

.. list-table::
   :header-rows: 1

   * - Method
     - Step cap (ns)
     - Time points
     - Q measured
     - Q predicted
   * - trapezoidal
     - 0.16
     - 150,011
     - 406.2
     - 406.4
   * - trapezoidal
     - 0.4
     - 60,011
     - 406.3
     - 406.4
   * - trapezoidal
     - 1
     - 24,011
     - 407.6
     - 406.4
   * - Gear
     - 0.16
     - 150,011
     - 404.9
     - 405.1
   * - Gear
     - 0.4
     - 60,011
     - 387.9
     - 386.9
   * - Gear
     - 1
     - 24,296
     - 236.7
     - 235.0

5.2 Stability bench that could not fail
---------------------------------------

The ``spurious`` bench integrated by second-order Gear at a 0.05 ns cap. At
that step the numerical Q is 20.6 at the package mode near 1.71 GHz and 5.3
at the one near 3.44 GHz, so a mode whose net Q lies between -20.6 (or -5.3)
and zero reads as decaying, and the stability row could not fail on most
real package oscillations. The planted gate-stopper fault of 5.3 passed that
bench at every corner.

The time points were counted at tt before the method changed, on the old
6 us record at reltol 1e-4 (plain ngspice copies of the signoff deck, drawn
core from its extraction). Gear took 120,481 accepted and 335 rejected
points in 195 s and the trapezoidal method 120,409 and 423 in 196 s. Both
read 0.0001 mV, because the step is held at its cap in a quiet run. The old
bench read 0.0001, 0.001, 0.0092 and 0 mV at tt, ss_hot, ss_cold and ff_cold
with 120,384 to 120,519 points (``signoff sim``, run folders
``build/stab/gear_tt`` and ``gear_clean`` of a clean copy of the project).

The bench now integrates by the trapezoidal method with reltol 1e-3 (a deck
option) and reads XIN from 3 to 4 us. In a quiet run the step stays at its
cap whatever the reltol (60,017 points in 3 us at 1e-3 at tt). With the
fault at tt and a 3 us record the run took 343 s and 133,908 accepted
(40,620 rejected) points at 1e-4, against 108 s and 61,005 (1,853) at 1e-3
(plain ngspice copies). The bias settles about 0.5 us after the enable edge at
1 us, and what is left of it reads 0.04 to 1.7 mV in the window. A mode of
net Q -Q at frequency f grows as exp(pi f t / Q), so in the 1.5 us between
the settled bias and the window it rises from 1 uV past 10 mV for any Q up
to 870 at 1.71 GHz and 1,760 at 3.44 GHz.

The table gives the ``spurious`` figures with and without the fault, at
every corner (``signoff sim signoff/aurvex.toml spurious -j 2``, drawn core
from its extraction, run folders ``build/stab/trap_clean`` and, in a copy of
the project with the fault applied and ``make pex`` run, ``trap_fault``;
wall times from each run folder, with up to eight ngspice runs on the
machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean (mV)
     - Time points
     - Wall time (s)
     - Fault (mV)
     - Time points
     - Wall time (s)
   * - tt
     - 0.1688
     - 80,017
     - 108
     - 221.7
     - 86,382
     - 179
   * - ss_hot
     - 0.3865
     - 80,020
     - 110
     - 198.4
     - 83,500
     - 159
   * - ss_cold
     - 1.6625
     - 80,019
     - 105
     - 285.8
     - 82,334
     - 147
   * - ff_cold
     - 0.0434
     - 80,022
     - 113
     - 245.6
     - 94,268
     - 218

5.3 Gate stopper margin
-----------------------

The package modes were located by an AC analysis of the enabled circuit
(PD low, bias currents on, full code): a 1 mA test current into XIN from
0.2 to 6.2 GHz in 1 MHz steps, with the drawn core from its extraction and
the stopper line edited (plain ngspice copies of the ``spurious`` deck). The
net Q of a mode is the centre frequency over the half-power width of its
impedance peak, and it is negative where the phase rises through the peak.
The table gives the net Q at tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1

   * - Stopper
     - Resistance at tt
     - Mode near 1.71 GHz
     - Mode near 3.44 GHz
   * - w=4u l=2u (design)
     - 147 ohm
     - no peak
     - 96, 93, 101, 104
   * - w=4u l=0.5u
     - 50 ohm
     - 114, 72, 100, 187
     - 1,145, 573, 1,145, -1,717
   * - w=16u l=2u (fault)
     - 37 ohm
     - -49, -96, -48, -32
     - -687, 1,718, -687, -382
   * - w=40u l=2u
     - 15 ohm
     - -14 (tt only)
     - -202 (tt only)

Above a net Q of about 1,000 the 1 MHz steps resolve the width poorly. The
stopper therefore needs about 50 ohm, and the design's 147 ohm is about
three times that. Transient runs under the trapezoidal method at tt agree:
with 50 ohm XIN settles, with 15 ohm it oscillates at about 400 mV
peak-to-peak.

The planted fault enters the stopper 16 um wide in ``spice/core.sp`` and
``layout/core.py`` alike, so LVS still matches. Its mode near 1.71 GHz has a
net Q of -32 to -96, weaker than the damping of Gear at 0.05 ns and strong
enough to grow to full swing within about 0.1 us under the trapezoidal
method. The old bench (Gear, 0.05 ns cap, 6 us, 120,632 to 120,841 time
points) read it as 0.0001, 0.001, 0.0093 and 0 mV at tt, ss_hot, ss_cold and
ff_cold, as it reads the clean design (run folder ``gear_fault`` of the same
copy), so the slip passed unseen under Gear at every corner.

5.4 Numerical Q of the benches
------------------------------

Every transient bench with the crystal or the package model was read for its
method, reltol and step cap. The numerical Q is taken at the cap, which
bounds it from below, except for ``bypass``, whose cap lies far above the
steps that its bursts take. The aim is 20 times the Q that the rows must see:
8,000 for the Q 400 crystal at 25 MHz, and about 2,000 for package modes
whose net Q lies near 100 (the design's mode near 3.44 GHz). The AC and
noise benches (``negres``, ``negres_load``, ``squarer_noise``) integrate
nothing and are left out. The table lists the benches, and the average
steps that were measured follow it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method, reltol
     - Step cap
     - Read at
     - Numerical Q
     - Aim met
   * - ``calibrate``
     - Gear, 1e-3
     - 0.4 ns
     - 25 MHz, Q 400
     - 8,130
     - yes
   * - ``startup`` before 2.15
     - Gear, 1e-4
     - 0.1 ns
     - 25 MHz, Q 400
     - 516,000
     - yes
   * - ``startup``
     - Gear, 1e-3
     - 0.2 ns
     - 25 MHz, Q 400
     - 64,600
     - yes
   * - ``spurious``
     - trapezoidal, 1e-3
     - 0.05 ns
     - 1.71 and 3.44 GHz
     - no damping
     - yes
   * - ``spurious`` before 5.2
     - Gear, 1e-4
     - 0.05 ns
     - 1.71 and 3.44 GHz
     - 20.6 and 5.3
     - no
   * - ``detector_threshold_single``
     - Gear, 1e-4
     - 0.4 ns
     - 25 MHz, Q 400
     - 8,130
     - yes
   * - ``model``, transistor comparison
     - Gear, 1e-3
     - 0.4 ns
     - 25 MHz, Q 400
     - 8,130
     - yes
   * - ``model``, drive runs, Q 400 kick arm
     - Gear, 1e-3
     - 0.4 ns
     - 25 MHz, Q 400
     - 8,130
     - yes
   * - ``model``, drive runs, Q 50,000 kick arm
     - Gear, 1e-3
     - 0.4 ns
     - 25 MHz, Q 50,000
     - 8,130
     - no
   * - ``bypass`` before 5.5
     - Gear, 1e-4
     - 100 ns
     - package modes after each tester edge
     - 73 and 14 at the 0.030 ns burst average
     - no
   * - ``bypass``
     - trapezoidal, 1e-4
     - 100 ns
     - package modes after each tester edge
     - no damping
     - yes
   * - ``powerdown``
     - Gear, 1e-4
     - 5 ns
     - 25 MHz, Q 400, amplifier off
     - 9.2
     - no

The Gear benches at a 0.4 ns cap meet the aim by 2% at the cap. Two
benches fall short, and both are left as they are. The Q 50,000 kick arm
of the model's drive runs is read 0.9 us after the enable edge, when Gear
has taken at most 0.9% of its amplitude. The ``powerdown`` bench holds PD
high from time zero, so the crystal is never excited, and its row reads the
average supply current with the amplifier off. The ``bypass`` bench fell
short too, and now integrates by the trapezoidal method (5.5).

Two averages were measured. The ``spurious`` bench holds its cap, with
80,017 points in 4 us at tt (5.2). The ``detector_threshold_single`` runs
took 22,195 to 22,419 points in 7 us, an average step of 0.31 ns and a
numerical Q of 16,800 (ten samples at tt, ``signoff sim``, run folder
``build/stab/dts_tt``). The ``bypass`` run at tt took 30,031 of its 58,064
points between 1.3 and 2.2 us, inside the first burst, an average step of
0.030 ns (``signoff sim`` of a copy of the deck that counts them, clean copy
of the project, run folder ``bypass_tt``, every row met).

5.5 Bypass bench by the trapezoidal method
------------------------------------------

The ``bypass`` rows read CLK_OUT while a tester clock with 1 ns edges
drives XIN through the package. Every edge rings the package modes, and
inside the bursts Gear stepped at about 0.03 ns, where its numerical Q is
73 at 1.71 GHz and 14 at 3.44 GHz. That damps the ringing which the squarer
input sees, so the deck now integrates by the trapezoidal method.

The time points were counted at tt before the change (``signoff sim`` of a
copy of the deck with ngspice's ``rusage``, drawn core from its extraction
after the bit-driver rework, commit 5d8acd2). Gear took 58,162 accepted and
24,597 rejected points in 94 s, the trapezoidal method 46,134 and 18,020 in
73 s. Both read a duty cycle of 49.64% and the same held levels and static
current. Under the trapezoidal method the other corners read 49.55, 49.34
and 49.66% at ss_hot, ss_cold and ff_cold (42,878 to 51,007 accepted
points, 72 to 81 s), the figures of the Gear bench in the clean-clone run
of that commit.

5.6 Gate stopper fault on the cascoded core
-------------------------------------------

On the cascoded core the planted stopper fault of 5.3 no longer makes XIN
oscillate, so the fault check of the stability row could not fail. The
table gives the ``spurious`` figures (``signoff sim signoff/aurvex.toml
spurious``, drawn core from its extraction, commit edff1c0) for the
design's stopper, the fault's 16 um stopper and a 40 um one (15 ohm at tt),
each with ``make pex`` run in a copy of the project with the stopper line
edited in ``spice/core.sp`` and ``layout/core.py``. Every run held its step
at the 0.05 ns cap (80,017 to 80,022 time points), as a quiet run does.
ff_cold was not run for the design or the 40 um stopper, nor ss_hot for the
latter.

.. list-table::
   :header-rows: 1

   * - Corner
     - w=4u, design (mV)
     - w=16u, fault (mV)
     - w=40u (mV)
   * - tt
     - 0.0035
     - 0.0035
     - 0.0035
   * - ss_hot
     - 0.0156
     - 0.0156
     - not run
   * - ss_cold
     - 0.1838
     - 0.1846
     - 0.1868
   * - ff_cold
     - not run
     - 0.0009
     - not run

The package modes were then searched as in 5.3, with a 1 mA test current
into XIN from 0.2 to 6.2 GHz in 1 MHz steps on plain ngspice copies of the
``spurious`` decks of commit 5bb79da (drawn core from its extraction, PD
low, bias on, full code). With the design's stopper the only peak is near
3.46 GHz, with a net Q of 57, 66, 64 and 46 at tt, ss_hot, ss_cold and
ff_cold (96 to 104 before the cascode). With the fault's stopper the
impedance shows only broad humps near 1.5 to 1.9 GHz (Q 3 to 5) and near
3.44 GHz (Q 10 to 15, none at ff_cold). Even a stopper of about 1.5 ohm
(w=200u l=1u) leaves both modes damped at tt, at a Q of 12 near 1.44 GHz
and 685 near 3.42 GHz. The real part of the impedance is positive at every
peak. The mode near 1.7 GHz closed through the main device's gate-drain
capacitance between XOUT and the gate. The cascode puts that drain on its
own source, about 1/gm from AC ground, so the path that gave the mode its
negative resistance is gone.

Fix: the stopper is kept, since it costs nothing and damps the 3.46 GHz
mode further. Its planted fault can no longer fail the stability row, so it
stays in the project as a listed miss in ``signoff/pending`` and the fault
check no longer runs it. The core's planted circuit fault is now a slip in
the cascode's bias (1.13), which fails the negative resistance row.
