==========================
Aurvex datasheet curves
==========================

1 Negative resistance against load capacitance
===============================================

The negative resistance is the real part of the impedance that the core,
with its package and board model, presents to the crystal's motional arm at
25 MHz. It is taken from an AC run of ``bench/negres_load.sp`` at full
code. As in the negres bench, the motional arm is removed and the crystal's
3 pF shunt capacitance and 0.2 pF of package stay between the pins. The two board
capacitors are scaled by one factor from 15 pF at XIN and 22 pF at XOUT, so
that with 2.095 pF of pad, package and IP input on each side their series
load C1 C2 / (C1 + C2) is the load capacitance of the row. That side
capacitance is the one at which 15 pF and 22 pF make exactly 10 pF, so the
10 pF row is the product's board. At 6 pF the board capacitors are 8.3 pF
and 12.1 pF, and at 18 pF they are 28.5 pF and 41.7 pF. The figures are taken at 25 MHz
for every load, because a crystal cut for a given load runs at its nominal
frequency in that load.

The figures come from the extracted core (capacitance only, the netlist with its
parallel fingers merged that every whole-circuit bench simulates). They were
made on commit 774871d, on the cascoded core, by ``make datasheet-curves``,
which runs ``signoff sim signoff/aurvex.toml negres_load -j 2 --corner
tt,ss_hot,ss_cold,ff_cold --at load_pf=6,7,8,9,10,11,12,13,14,15,16,17,18``. The
resulting negative resistance in ohms is given in the table below.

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
   * - 7
     - 606
     - 605
     - 596
     - 587
   * - 8
     - 626
     - 604
     - 640
     - 634
   * - 9
     - 615
     - 578
     - 651
     - 648
   * - 10
     - 585
     - 539
     - 638
     - 637
   * - 11
     - 545
     - 495
     - 609
     - 609
   * - 12
     - 502
     - 450
     - 572
     - 573
   * - 13
     - 460
     - 409
     - 532
     - 533
   * - 14
     - 420
     - 371
     - 491
     - 492
   * - 15
     - 383
     - 337
     - 452
     - 453
   * - 16
     - 350
     - 306
     - 415
     - 417
   * - 17
     - 320
     - 279
     - 382
     - 384
   * - 18
     - 294
     - 256
     - 352
     - 353

.. image:: img/negres_load.png
   :width: 600

The plot is drawn by ``bench/datasheet_curves.py`` from the same runs. The
dashed line marks 250 ohm, five times the specification's 50 ohm maximum
ESR.

The negative resistance peaks at 7 to 9 pF. In the closed form
gm C1 C2 / ((gm C0)^2 + w^2 (C1 C2 + C0 (C1 + C2))^2), the second term of
the denominator grows with the load, and the negative resistance falls
roughly with the square of the load above the peak. Below the peak the
full-code transconductance of 12.7 to 18 mS exceeds the optimum
w (C1 C2 + C0 (C1 + C2)) / C0, which falls to about 11 mS at 6 pF, so the
first term takes over. The 250 ohm line is not crossed up to 18 pF, where
ss_hot reads 256 ohm, so a crystal for any load from 6 to 18 pF has at
least five times margin on a 50 ohm ESR at every corner. The 10 pF points
equal the negres bench to the ohm, which has the same board.

2 Negative resistance against ESR
=================================

The margin of a crystal is the negative resistance divided by its ESR. The
negative resistance does not depend on the ESR, because the bench removes
the motional arm, so one AC figure per corner gives the margin for every
ESR. A crystal starts when the margin is above 1. A margin of 5 is essential
and 10 is desirable, at the worst corner (Crystal oscillator design, slide
'Gate Oscillator Negative Resistance, Rules of Thumb'), and the
specification asks for five times its 50 ohm maximum ESR.

The table below gives the margin at the nominal 10 pF load, from the
extracted core. No cell falls below 5. The extracted figures come from
``signoff sim signoff/core.toml negres -j 2 --corner
tt,ss_hot,ss_cold,ff_cold``, run by the same ``make datasheet-curves`` on
commit 774871d, with the core extracted from ``build/gds/core.gds``
(capacitance only) and the board capacitors at 15 pF and 22 pF.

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
   * - 30
     - 19.5
     - 18.0
     - 21.3
     - 21.2
   * - 40
     - 14.6
     - 13.5
     - 16.0
     - 15.9
   * - 50
     - 11.7
     - 10.8
     - 12.8
     - 12.7
   * - 60
     - 9.7
     - 9.0
     - 10.6
     - 10.6
   * - 70
     - 8.4
     - 7.7
     - 9.1
     - 9.1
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

The largest ESR at which a given margin still holds is the negative
resistance divided by the margin. It is given below in ohms at the nominal
load, from the load sweep of section 1 and from the negres bench of the
drawn core, both on the extracted core.

.. list-table::
   :header-rows: 1

   * - Margin, run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 5, load sweep
     - 117
     - 108
     - 128
     - 127
   * - 5, negres bench
     - 117
     - 108
     - 128
     - 127
   * - 10, load sweep
     - 58
     - 54
     - 64
     - 64
   * - 10, negres bench
     - 58
     - 54
     - 64
     - 64

The negative resistance at the nominal load behind both tables is given
below in ohms. The load-sweep figures are the 10 pF points of section 1,
taken from the merged netlist; the negres-bench figures are taken from
Magic's netlist of every finger, as ``signoff/core.toml`` signs it off.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - load sweep
     - 585
     - 539
     - 638
     - 637
   * - negres bench
     - 585
     - 539
     - 638
     - 637

A crystal of up to 108 ohm ESR therefore keeps the essential margin at
every corner on the extracted core, and one of up to 54 ohm keeps the
desirable margin. The earlier core without the cascode (commit 14a719a)
gave 82 and 41 ohm.

3 Comparator input offset
=========================

The comparator's input offset before trim was taken from ten fixed-seed
mismatch samples at tt with ``signoff sim signoff/aurvex.toml
comparator_offset --corner tt --samples 10``, run by ``make
datasheet-curves`` on commit 14a719a. The bench ramps the positive input
slowly up and down past a 0.45 V reference and takes the mean of the two
trip points, so that the comparator delay cancels. The detector and
comparator are simulated from their schematics. The offset of each sample
is given in the table below.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset (mV)
   * - 1
     - -0.05
   * - 2
     - 2.61
   * - 3
     - -4.52
   * - 4
     - 2.52
   * - 5
     - 2.29
   * - 6
     - -0.40
   * - 7
     - 1.20
   * - 8
     - -0.91
   * - 9
     - 2.72
   * - 10
     - -1.48

The mean is 0.40 mV and the standard deviation 2.34 mV over the ten
samples, against the project's sanity bound of 5 mV (one sigma).

4 Squarer jitter estimate
=========================

4.1 Method
----------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the jitter that the squarer adds is an estimate from a
``.noise`` run at its operating point. The bench ``bench/squarer_noise.sp``
holds the squarer at rest with XIN at DC behind its 0.5 pF coupling
capacitor. The self-bias then sets the first NOR stage at its trip point,
and the second NOR stage, which has the same shape, sits within 0.4 mV of
its own trip point, so both stages are linear. The output noise is taken at
the second stage's output (``gout``) from 1 kHz to 10 GHz, referred to XIN
by the small-signal gain from XIN to ``gout`` at 25 MHz, and divided by the
slew of a 25 MHz sine at its mid-point, pi Vpp f, which is 31.4 V/us at
0.4 V and 55.0 V/us at 0.7 V peak-to-peak. The sizing chain after ``gout``
is left out, because the slope at its input is the product of both stage
gains. The bench resistors that drive XIN, PD and BYPASS are set silent,
because the crystal and core noise on XIN is not the squarer's to add. The
run uses the sparse solver, because KLU breaks ``.noise`` in ngspice.

Every crossing samples the noise, and noise above the edge rate folds down
in the sampling. The whole band is therefore integrated, and the figure is
the RMS jitter of one edge. It bounds the jitter in any offset band, for
example 12 kHz to 20 MHz. A plain ngspice run of the same deck at tt with
the band cut at 25 MHz put 79% of the noise power at ``gout`` below 25 MHz.

The kit's rhigh and rppd models were checked once for noise in a plain
ngspice ``.noise`` run at tt, outside the project. One rhigh of 0.5 by
350 um (1.134 Mohm) and one rppd of 4 by 2 um (147 ohm) gave 137.1 nV and
1.56 nV per root hertz, which is 4kTR at 27 C to four digits, flat from
1 kHz to 1 MHz. The resistors thus make thermal noise in ``.noise`` and no
flicker noise.

4.2 Results
-----------

The estimate was run at every corner with ``signoff sim signoff/aurvex.toml
squarer_noise -j 2 --corner tt,ss_hot,ss_cold,ff_cold``, by ``make
datasheet-curves`` on commit 14a719a, on the squarer's schematic. The
results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Trip point (V)
     - 0.578
     - 0.525
     - 0.521
     - 0.632
   * - Gain to the merge node at 25 MHz
     - 361
     - 214
     - 240
     - 546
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

The slow corners add the most jitter, about 6 ps RMS at 0.4 V
peak-to-peak, the low end of the amplitude window. The figures are estimates. They
leave out the supply noise, the sizing chain and the large-signal shape of
the crossing.
