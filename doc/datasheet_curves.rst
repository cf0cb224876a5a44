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

The figures come from the extracted core (capacitance only, the netlist
with its parallel fingers merged that every whole-circuit bench simulates).
They were made on commit 14a719a by ``make datasheet-curves``, which runs ``signoff sim
signoff/aurvex.toml negres_load -j 2 --corner tt,ss_hot,ss_cold,ff_cold
--at load_pf=6,7,8,9,10,11,12,13,14,15,16,17,18``. The resulting
negative resistance in ohms is given in the table below.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 6
     - 382
     - 395
     - 379
     - 356
   * - 7
     - 433
     - 433
     - 442
     - 422
   * - 8
     - 457
     - 443
     - 478
     - 463
   * - 9
     - 459
     - 434
     - 492
     - 481
   * - 10
     - 445
     - 412
     - 487
     - 479
   * - 11
     - 421
     - 384
     - 469
     - 465
   * - 12
     - 393
     - 354
     - 444
     - 442
   * - 13
     - 364
     - 325
     - 416
     - 415
   * - 14
     - 336
     - 297
     - 387
     - 387
   * - 15
     - 309
     - 272
     - 358
     - 359
   * - 16
     - 284
     - 249
     - 331
     - 333
   * - 17
     - 261
     - 228
     - 306
     - 308
   * - 18
     - 240
     - 209
     - 283
     - 285

.. image:: img/negres_load.png
   :width: 600

The plot is drawn by ``bench/datasheet_curves.py`` from the same runs. The
dashed line marks 250 ohm, five times the specification's 50 ohm maximum
ESR.

The negative resistance peaks at 8 to 9 pF. In the closed form
gm C1 C2 / ((gm C0)^2 + w^2 (C1 C2 + C0 (C1 + C2))^2), the second term of
the denominator grows with the load, and the negative resistance falls
roughly with the square of the load above the peak. Below the peak the
full-code transconductance of 11 to 15 mS exceeds the optimum
w (C1 C2 + C0 (C1 + C2)) / C0, which falls to about 11 mS at 6 pF, so the
first term takes over. Note that the 250 ohm line is crossed near 16 pF at
ss_hot and near 17.5 pF at tt, so a crystal with a load above 16 pF has
less than five times margin on a 50 ohm ESR at the slow and hot corner. The
10 pF points lie within 1 ohm of the negres bench, which has the same
board.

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
extracted core. Cells below 5 are marked. The extracted figures come from
``signoff sim signoff/core.toml negres -j 2 --corner
tt,ss_hot,ss_cold,ff_cold``, run by the same ``make datasheet-curves`` on
commit 14a719a, with the core extracted from ``build/gds/core.gds``
(capacitance only) and the board capacitors at 15 pF and 22 pF.

.. list-table::
   :header-rows: 1

   * - ESR (ohm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 20
     - 22.2
     - 20.6
     - 24.3
     - 24.0
   * - 30
     - 14.8
     - 13.7
     - 16.2
     - 16.0
   * - 40
     - 11.1
     - 10.3
     - 12.2
     - 12.0
   * - 50
     - 8.9
     - 8.2
     - 9.7
     - 9.6
   * - 60
     - 7.4
     - 6.9
     - 8.1
     - 8.0
   * - 70
     - 6.4
     - 5.9
     - 7.0
     - 6.8
   * - 80
     - 5.6
     - 5.1
     - 6.1
     - 6.0
   * - 90
     - 4.9 (below 5)
     - 4.6 (below 5)
     - 5.4
     - 5.3
   * - 100
     - 4.4 (below 5)
     - 4.1 (below 5)
     - 4.9 (below 5)
     - 4.8 (below 5)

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
     - 89
     - 82
     - 97
     - 96
   * - 5, negres bench
     - 89
     - 82
     - 97
     - 96
   * - 10, load sweep
     - 44
     - 41
     - 49
     - 48
   * - 10, negres bench
     - 44
     - 41
     - 49
     - 48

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
     - 445
     - 412
     - 487
     - 479
   * - negres bench
     - 445
     - 412
     - 487
     - 479

A crystal of up to 82 ohm ESR therefore keeps the essential margin at every
corner on the extracted core, and one of up to 41 ohm keeps the desirable
margin.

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
