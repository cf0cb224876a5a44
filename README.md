# Aurvex

Aurvex is a 25 MHz Pierce crystal oscillator IP on IHP SG13G2 for the
reference clock of an Ethernet or optical-link PHY. It runs on the 1.2 V MOS
devices from 1.08 to 1.32 V over -40 to 85 C. A cascoded common-source NMOS
amplifier, biased through an rhigh feedback resistor, drives the crystal, and
a six-bit PMOS current DAC sets its bias current. The drive is set once after
each enable edge. The DAC starts at full code for a fast start, then a search
FSM resolves the code MSB first against an AC-coupled peak detector and a
comparator, and freezes it. Full code lasts until the comparator's first
trip, read on two synchronised samples in a row, and the trials take 6.5 N
after it, so the code freezes at the first trip plus two samples plus
6.5 N. A crystal that never trips holds full code with READY low. While
RESET_N is low with PD low the core runs at code 32, because full code
would drive the crystal past its rating, and full code returns the moment
RESET_N rises. No amplitude loop runs afterwards. Below code 32 a slow
servo holds XOUT's average near 0.52 VDD, through a sink from XIN whose
gate is AC-coupled to XIN, so that XOUT stays out of the rail and the swing
follows the DAC current. A self-biased squaring buffer turns XIN into
CLK_OUT. Power-down and an ATE
bypass, which passes a tester clock forced on XIN, are pins. The search FSM
runs on its own supply behind a PMOS header, which is off in power-down,
and a small always-on part releases it and holds its outputs low. The core
(amplifier and cascode with their bias, XOUT level servo, DAC, bias lines,
feedback resistor and gate stopper) is drawn.

```
  XIN o--+-- gate stopper -- NMOS amplifier, cascode --+--o XOUT
         |        rhigh feedback XOUT to XIN           |
         |        6-bit PMOS DAC from IREF ------------+
         |                  ^ CODE[5:0]
         +-- cmim -- peak follower, hold ---+
         |   replica follower, IOFS offset -+-- comparator --+
         |                                                   v CMP
         +-- cmim -- self-biased NOR -- sizing chain --o CLK_OUT
                     (DC path from XIN in bypass)
                                                  +----------+
  CLK, RESET_N, PD, BYPASS, WAIT[3:0] o---------->|  search  |--o READY
                                                  |   FSM    |--o CODE[5:0]
                                                  +----------+
```

## 1 Ports

The IP has the following ports. Digital pins swing between VSS and VDD.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| XIN | analog | crystal, amplifier gate through the stopper, detector and squarer input, tester clock in bypass |
| XOUT | analog | crystal, amplifier drain and DAC output |
| IREF | analog | DAC reference, 10 uA sunk by the bias generator |
| IOFS | analog | detector offset current, 10 uA sourced by the bias generator, flows through the offset resistor |
| CLK | input | 2 MHz FSM clock, free-running |
| RESET_N | input | FSM reset, asserted low, asynchronous, core at code 32 while low |
| PD | input | power-down when high, its falling edge is the enable edge |
| BYPASS | input | amplifier, DAC and detector off, CLK_OUT follows XIN, FSM held in reset |
| WAIT[3:0] | input | search time base N = 2^(WAIT+2) CLK cycles, WAIT 2 for a Q 400 crystal at the 2 MHz CLK (datasheet, section 3.4) |
| CLK_OUT | output | 25 MHz clock |
| READY | output | code frozen, or bypass, low in power-down |
| CODE[5:0] | output | frozen code, for test, 32 while RESET_N is low |

## 2 Results

The core holds XOUT out of the rail below code 32 with a level servo
(Aurvex design failures and fixes, sections 1.14 to 1.20). The extracted
rows of this core come from the clean-clone run of `.ci/run` on commit
6320bb1 (SIGNOFF PASS for `signoff/core.toml`, SIGNOFF OPEN for
`signoff/aurvex.toml` with only the rows listed in `signoff/pending` open
and all five of its faults caught), in which every bench of
`signoff/aurvex.toml` simulates the drawn core from its extraction
(capacitance only, parallel fingers merged by `make pex`) and the other
analog blocks from their schematics. The rows of the cascoded core before
the servo come from the clean-clone run on commit 48c2544, with its
`dac_headroom` figure from `bench/measure.py` rerun on that run's
waveforms. The rows of the earlier core, without the cascode, come from the
clean-clone run on commit 06eba6a, with the same search and benches and
the calibrate bench at the same step tolerance of 3 (`doc/bench_times.rst`,
section 3). The schematic rows of the earlier core come from the
clean-clone run on commit 9a17530, in which every analog block was
simulated from its schematic, with the search, the core's bit drivers and
the benches as they were then (full code held for at least 1.5 N, the
calibrate bench at trtol 1, the stability bench by Gear over 6 us, the
threshold at codes 32, 48 and 63, startup at a 0.1 ns step, the NAND in
every bit driver). The four corners are tt, ss_hot, ss_cold and ff_cold,
in that order. The datasheet (`doc/datasheet.rst`) gives the same results
with the curves.

| Row | Limit | View | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance, full code (ohm) | 250 min | extracted | 579 | 533 | 633 | 630 | met |
|  |  | extracted, before the servo | 585 | 539 | 638 | 637 |  |
|  |  | extracted, earlier core | 444 | 412 | 486 | 479 |  |
|  |  | schematic, earlier core | 449 | 416 | 490 | 484 |  |
| Negative resistance, stretch (ohm) | 500 min | extracted | 579 | 533 | 633 | 630 | met, stretch |
|  |  | extracted, before the servo | 585 | 539 | 638 | 637 |  |
|  |  | extracted, earlier core | 444 | 412 | 486 | 479 |  |
| XIN peak-to-peak 120 us after enable, Q 400 (V) | 0.4 to 0.7 | extracted | 0.520 | 0.593 | 0.588 | 0.507 | met |
|  |  | extracted, before the servo | 0.569 | 0.633 | 0.628 | 0.514 |  |
|  |  | extracted, earlier core | 0.562 | 0.623 | 0.621 | 0.511 |  |
|  |  | schematic, earlier core | 0.567 | 0.612 | 0.608 | 0.516 |  |
| Frozen code |  | extracted | 17 | 20 | 19 | 16 |  |
|  |  | extracted, before the servo | 24 | 30 | 25 | 19 |  |
|  |  | extracted, earlier core | 20 | 25 | 21 | 16 |  |
|  |  | schematic, earlier core | 20 | 24 | 20 | 16 |  |
| Drive level, Q 400 (uW) | 100 max | extracted | 22.9 | 29.5 | 29.0 | 21.9 | met |
|  |  | extracted, before the servo | 28.2 | 34.7 | 34.3 | 23.3 |  |
|  |  | extracted, earlier core | 24.5 | 30.2 | 30.1 | 20.4 |  |
|  |  | schematic, earlier core | 24.8 | 28.9 | 28.7 | 20.6 |  |
| Peak drive over four cycles after enable, Q 400 (uW) | 100 max | extracted | 62.8 | 63.6 | 67.6 | 58.1 | met |
|  |  | extracted, before the servo | 59.1 | 64.6 | 69.3 | 58.8 |  |
|  |  | extracted, earlier core | 56.2 | 58.8 | 61.7 | 53.3 |  |
| DAC headroom at the top of XOUT from the start of the swing (V) | 0.15 min | extracted | 0.21 | 0.18 | 0.16 | 0.23 | met |
|  |  | extracted, before the servo | 0.49 | 0.39 | 0.28 | 0.59 |  |
| XOUT lowest point from 100 us after enable (V) | 0.3 min | extracted | 0.421 | 0.320 | 0.311 | 0.499 | met |
| XOUT level servo, ripple of XOUT's cycle mean 23 to 28 us after the step (mV) | 10 max | extracted | 3.7 | 4.6 | 3.3 | 3.7 | met |
| XOUT level servo at ff, 1.08 V, 85 C, code 29, ripple of XOUT's cycle mean 23 to 28 us after the step (mV) | 10 max | extracted |  |  |  | 4.5 | met |
| Drive with RESET_N and PD low, code 32, Q 400 (uW) | 100 max | extracted |  |  | 44.5 | 39.9 | met |
|  |  | extracted, before the servo |  |  | 44.5 | 40.4 |  |
|  |  | extracted, earlier core |  |  | 48.4 | 46.2 |  |
| Output duty cycle (%) | 45 to 55 | extracted | 51.3 | 51.2 | 51.4 | 51.3 | met |
|  |  | extracted, before the servo | 51.4 | 51.3 | 51.5 | 51.5 |  |
|  |  | extracted, earlier core | 51.3 | 51.2 | 51.4 | 51.4 |  |
|  |  | schematic, earlier core | 51.3 | 51.2 | 51.4 | 51.4 |  |
| Code frozen after enable (us) | 70 max | extracted | 59.1 | 60.1 | 60.1 | 58.1 | met |
|  |  | extracted, before the servo | 58.6 | 60.1 | 60.1 | 58.1 |  |
|  |  | extracted, earlier core | 62.1 | 62.6 | 61.1 | 60.1 |  |
|  |  | schematic, earlier core | 64.6 | 64.6 | 64.6 | 64.6 |  |
| Supply current after calibration (mA) | 0.9 max, tt | extracted | 0.262 |  |  |  | met |
|  |  | extracted, before the servo | 0.344 |  |  |  |  |
|  |  | extracted, earlier core | 0.275 |  |  |  |  |
|  |  | schematic, earlier core | 0.275 |  |  |  |  |
| CLK_OUT frequency (MHz) | 24.9 to 25.1 | extracted | 24.958 | 24.958 | 24.960 | 24.960 | met |
|  |  | extracted, before the servo | 24.963 | 24.962 | 24.967 | 24.965 |  |
|  |  | extracted, earlier core | 24.978 | 24.978 | 24.980 | 24.979 |  |
|  |  | schematic, earlier core | 24.983 | 24.982 | 24.984 | 24.984 |  |
| XIN peak-to-peak, motional arm removed (mV) | 10 max | extracted | 0.0062 | 0.027 | 0.26 | 0.0016 | met |
|  |  | extracted, before the servo | 0.0035 | 0.016 | 0.18 | 0.0009 |  |
|  |  | extracted, earlier core | 0.17 | 0.38 | 1.63 | 0.04 |  |
|  |  | schematic, earlier core | 0.0002 | 0.0008 | 0.0081 | 0.0 |  |
| Enable to XIN at 0.7 V peak-to-peak (us) | 12 max | extracted | 5.61 | 6.38 | 6.56 | 5.20 | met |
|  |  | extracted, before the servo | 5.49 | 6.24 | 6.34 | 5.16 |  |
|  |  | extracted, earlier core | 8.78 | 8.62 | 7.38 | 7.20 |  |
|  |  | schematic, earlier core | 8.36 | 8.64 | 7.36 | 6.99 |  |
| Enable to CLK_OUT, every later period within 5 % of 40 ns, full code (us) | 15 max | extracted | 0.84 | 0.93 | 1.81 | 0.59 | met |
|  |  | extracted, before the servo | 0.84 | 1.05 | 1.72 | 0.67 |  |
|  |  | extracted, earlier core | 1.53 | 1.75 | 2.07 | 0.99 |  |
| First-trip margin over the comparator's false high (us) | 0.25 min | extracted | 0.90 | 1.34 | 0.73 | 0.96 | met |
|  |  | extracted, before the servo | 0.89 | 1.34 | 0.69 | 0.96 |  |
|  |  | extracted, earlier core | 0.88 | 0.85 | 0.56 | 0.95 |  |
|  |  | schematic, earlier core | 1.48 | 1.77 | 2.05 | 0.94 |  |
| Power-down current, 1.32 V, 85 C, routed logic (uA) | 1 max | extracted |  |  |  | 0.516 | met |
|  |  | extracted, before the servo |  |  |  | 0.315 |  |
|  |  | extracted, earlier core |  |  |  | 0.312 |  |
|  |  | schematic, earlier core |  |  |  | 0.333 |  |
| Bypass duty cycle (%) | 45 to 55 | extracted | 49.6 | 49.6 | 49.4 | 49.7 | met |
|  |  | extracted, before the servo | 49.7 | 49.6 | 49.4 | 49.7 |  |
|  |  | extracted, earlier core | 49.6 | 49.6 | 49.3 | 49.7 |  |
|  |  | schematic, earlier core | 49.6 | 49.6 | 49.3 | 49.7 |  |
| Bypass, CLK_OUT off its rail with the clock stopped (V) | 0.12 max | extracted | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
|  |  | extracted, before the servo | below 0.001 | below 0.001 | below 0.001 | below 0.001 |  |
|  |  | extracted, earlier core | below 0.001 | below 0.001 | below 0.001 | below 0.001 |  |
|  |  | schematic, earlier core | below 0.001 | below 0.001 | below 0.001 | below 0.001 |  |
| Bypass static current (uA) | 5 max | extracted | 0.042 | 0.021 | 0.0063 | 0.10 | met |
|  |  | extracted, before the servo | 0.003 | 0.010 | 0.0001 | 0.004 |  |
|  |  | extracted, earlier core | 0.004 | 0.011 | 0.0002 | 0.004 |  |
|  |  | schematic, earlier core | 0.004 | 0.011 | 0.0002 | 0.005 |  |
| Detector threshold, code 32 (V) | 0.47 to 0.67 | extracted | 0.579 | 0.630 | 0.631 | 0.528 | met |
|  |  | extracted, before the servo | 0.578 | 0.630 | 0.630 | 0.527 |  |
|  |  | extracted, earlier core | 0.584 | 0.634 | 0.641 | 0.530 |  |
| Detector threshold, codes 32, 48, 63 (V) |  | schematic, earlier core | 0.584 to 0.596 | 0.635 to 0.653 | 0.642 to 0.651 | 0.532 to 0.537 |  |
| VDDL settling after PD falls (ns) | 250 max | routed logic | 11.6 | 17.6 | 16.6 | 7.5 | met |
| Wake-up errors | 0 | routed logic | 0 | 0 | 0 | 0 | met |

The peak drive is the largest drive level over any four crystal cycles
from the enable edge to the end of the calibrate record. On the present
search it comes at the end of full code, 6.1 to 8.1 us after the enable
edge, and the code freezes 58.1 to 60.1 us after it. The drive with
RESET_N and PD held low, where the core runs at code 32, is a row at
ss_cold and ff_cold, and the margin of the first trip over the
comparator's false high after the enable edge is a row at every corner
(datasheet, sections 3.1 and 3.2). The calibration transient and the
start-up are plotted in the datasheet.

The wake-up bench simulates the logic supply and the search logic as routed,
fill included, with no core, so it has one view. Its figures come from the
same run on 48c2544, over a 1.4 us record with CLK at 4 MHz (Aurvex design
failures and fixes, section 2.16). The stability row reads XIN from 3 to 4 us
under the trapezoidal method, which does not damp a growing package mode as
the earlier Gear bench did (section 5.2).

The real-number model (`model/`) takes its drive table, detector curve and
enable kick from block runs on the transistors at the same corner, and runs
the product's search logic in closed loop. Its rows come from the same CI
run. The model error compares the settled XIN of the model with a 30 us
transistor run of the analog top at the code that the model froze. Below
code 32 the model bench's 0.5 us steps of drive are faster than the XOUT
level servo settles, so the drive table reads the core before its servo has
settled and the model misses at ss_cold (Aurvex design failures and fixes,
section 2.25).

| Row | Limit | View | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Settled XIN, model against transistors, Q 400 (%) | 10 max | model and extracted core | 1.57 | 9.77 | 18.51 | 9.26 | missed at ss_cold, listed in `signoff/pending` |
| | | model and extracted core before the servo | 7.6 | 6.1 | 4.6 | 5.6 | |
| Code frozen by the model, Q 400, WAIT 2 | | model | 19 | 24 | 25 | 15 | |
| | | model, core before the servo | 22 | 28 | 23 | 17 | |
| XIN to 90% of settled swing at full code, Q 50,000 (ms) | 2 max, stretch | model | 1.30 | 1.38 | 1.66 | 1.24 | met, stretch |
| | | model, core before the servo | 1.29 | 1.39 | 1.29 | 1.23 | |
| Calibrated XIN, Q 50,000, WAIT 9 (V) | 0.4 to 0.7 | model | 0.581 | 0.638 | 0.620 | 0.515 | met |
| | | model, core before the servo | 0.584 | 0.644 | 0.631 | 0.512 | |

The search logic is judged at one corner by its own benches. The FSM bench
runs the product RTL around the detector model. Its sequencing checks use
fast envelopes, and its landings use the envelope of the bench crystal
(tau0 = 2 Lm / R1) toward the settled swing of each code from the model's
drive table of the extracted core at tt, for every target code from 1 to 62
at WAIT 1, 2 and 3 and nine targets at WAIT 9 with the Q 50,000 crystal. A
landing must lie within -0.085 to +0.03 V of the threshold. The flow routes
the switched and the always-on parts as two blocks with the kit's stock
OpenROAD flow at its slow and fast Liberty corners. The figures come from
the CI run on 6320bb1, with the model's parameters of the core with the
XOUT level servo and its loop zero at tt (`tests/cases/model_params_tt.txt`).

| Row | Limit | Result | Status |
|---|---|---|---|
| FSM bench failures | 0 | 0 of 1,149 checks | met |
| FSM bench landings outside the window | 0 | 13 of 195 (WAIT 1: 12, WAIT 2: 1, WAIT 3: 0, WAIT 9: 0) | missed, listed in `signoff/pending` |
| Unknown outputs after reset, synthesised netlist | 0 | 0 | met |
| Routing violations | 0 | 0 | met |
| Worst setup slack, 5% derate (ns) | 0 min | 299.66 | met |
| Worst hold slack, 5% derate (ns) | 0 min | 0.116 | met |
| Derate applied (%) | 5 min | 5.0 | met |

The mismatch rows are judged at tt on ten fixed-seed samples in the same CI
run (6320bb1). Each range is the mean plus and minus three sigma.

| Row | Limit | Result | Status |
|---|---|---|---|
| Detector threshold at code 32 (V) | 0.51 to 0.65 | 0.550 to 0.611 | met |
| Squarer duty cycle at 0.4 V peak-to-peak (%) | 45 to 55 | 50.8 to 51.7 | met |
| Squarer duty cycle at 0.7 V peak-to-peak (%) | 45 to 55 | 50.7 to 51.4 | met |
| Comparator input offset before trim, one sigma (mV) | 5 max | 2.34 | met |

The drawn core is signed off on its own by `signoff run signoff/core.toml`
(SIGNOFF PASS in the same clean-clone run). It measures 72.3 by 394.6 um
(28,519 um2, 18,701 um2 before the XOUT level servo) with 2,251 fF of
extracted wiring, has zero DRC errors and an LVS match, and meets both
negative resistance rows at every corner after extraction (579, 533, 633
and 630 ohm). Its own rule script finds no LU.b or wide-metal spacing
violation, the kit's antenna deck finds no violation, and the DAC step from
code 31 to code 32 is 10.2 to 12.4 uA over ten mismatch samples, with XIN
held at VSS so that the servo does not move the amplifier's current between
the two codes. Its planted layout fault (substrate ties drawn without their
implant) gives LU.b violations and is caught. The planted circuit faults of
the core, made alike in schematic and layout, are the rppd under the
cascode's bias replica drawn 2 um a segment instead of 20 um, which drops
the negative resistance under 250 ohm, and the servo's loop capacitor drawn
with 1 um fingers instead of 10 um, which makes XOUT's level limit-cycle
after the step to a code under 32 and fails the servo row at ss_cold and
ff_cold (277 and 135 mV). The earlier
stopper fault no longer moves the stability row and stands as a listed
miss (Aurvex design failures and fixes, section 5.6).
The whole-circuit benches take the same extraction with the parallel
fingers merged into one instance each and the shorted dummies left out
(`layout/merge_parallel.py`), which signoff matches against the schematic;
on Magic's netlist of every finger they took about twice as long. The
corner crossings are recorded in `doc/crossings.rst`. `signoff/pending`,
which CI prints, holds no open part of the specification. It lists two
rows of the specification and four project items. The first row is the
FSM bench's landings at the crystal's envelope, of which 13 of 195 fall
outside the window, the only WAIT 2 miss being target 4, outside the
calibrated codes 16 to 20 of the four corners (Aurvex design failures and
fixes, sections 4.12, 4.13 and 4.18). The second is the model agreement,
missed at ss_cold because the model bench measures the drive table faster
than the XOUT level servo settles (section 2.25). The sign-off of
`signoff/aurvex.toml` is therefore SIGNOFF OPEN. The project items are the
swing after the freeze of a part calibrated at the fast, cold corner and
then heated (datasheet, section 9), the time of one calibrate run against
an aim of 15 minutes a corner, the time of the whole run against its
budget, and the stopper fault. The run
times are in `doc/bench_times.rst`.

![Drawn core](doc/img/core_layout.png)

The drawn core, made by `make layout-png`.

## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE
d_cosim and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, the
IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for the
search logic, Magic and netgen for sign-off, and Python 3 with Debian's
`python3-venv`. The Makefile installs pytest, matplotlib
and klayout into a virtual environment under `build/venv` the first time a
target needs them (`make venv` does it alone), so a system Python that refuses
`pip install` (PEP 668) serves as well. The rule and antenna checks that
`signoff` runs take `python3` from `PATH` and need its klayout module, so
the Makefile puts `build/venv/bin` first on `PATH` for its own recipes.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make sim     # calibrate bench at the typical corner, plot in build/sim/calibrate_tt.png
make layout  # drawn core in build/gds/core.gds
make pex     # its extraction, and the same with parallel fingers merged, in build/pex/core.spice
make flow    # search logic through the stock OpenROAD flow, routed SPICE in build/flow
make test    # logic and Python tests, signoff run on signoff/core.toml, then on signoff/aurvex.toml
make crossings         # corner crossings, outside CI
make model-records     # model sweeps of threshold spread and WAIT, doc/model_records.rst
make datasheet-curves  # negative resistance against load, jitter estimate, comparator offset
make datasheet-waveforms  # calibrate at tt and start-up at every corner, plotted into doc/img
make datasheet-plots RUN=build/signoff/aurvex  # the same plots from the waveforms of a CI run
make drift       # swing after the freeze at the other end of temperature and supply
make load-range  # calibrate at lighter and heavier loads, tt and ss_hot
```

`make sim` takes about 20 minutes on one core. The datasheet, drift and
load targets run outside CI, and their figures stand in the datasheet with
the commits they ran on. With the specified crystal the calibration holds
its limits from 4 to 18 pF of load at tt, and at ss_hot from 4 pF up to
16 pF on the core before the servo (only 4 and 18 pF were run again). A
part calibrated at the fast, cold corner drifts to 0.376 V peak-to-peak at
85 C and 1.32 V, under the 0.4 V floor, which `signoff/pending` lists
(datasheet, sections 6 and 9). The run times of
`make test` are given in `doc/bench_times.rst`.

## 4 Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | hand-written subcircuits: core, detector, comparator, squarer, logic supply, the analog top and the logic top |
| rtl/ | search FSM, always-on part and logic top (SystemVerilog) and their Yosys script |
| model/ | real-number SystemVerilog model (crystal envelope, detector and comparator, closed loop with the product RTL) and its bench script |
| flow/ | configuration, constraints and scripts of the stock OpenROAD flow for both logic parts |
| layout/ | klayout.db scripts: the drawn core, the own rule checks and the layout plot; the merge of parallel fingers in the extracted netlist |
| crossings/ | configuration of the corner crossings, run outside CI |
| bench/ | ngspice benches, bench models of the crystal, board and bias generator, the d_cosim wrapper and the waveform measurements |
| tests/ | FSM testbenches (sequencing, bench around the model, reset), measurement, model and rule-script tests, test inputs in tests/cases, planted faults |
| signoff/ | sign-off configurations of the oscillator and the drawn core, the locked limits and the pending list |
| doc/ | datasheet and its curves, model records, design-review table, design notes, corner crossings and bench run times |
