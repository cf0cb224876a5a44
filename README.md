# Aurvex

Aurvex is a 25 MHz Pierce crystal oscillator IP on IHP SG13G2 for the
reference clock of an Ethernet or optical-link PHY. It runs on the 1.2 V MOS
devices from 1.08 to 1.32 V over -40 to 85 C. A common-source NMOS
amplifier, biased through an rhigh feedback resistor, drives the crystal, and
a six-bit PMOS current DAC sets its bias current. The drive is set once after
each enable edge. The DAC starts at full code for a fast start, then a search
FSM resolves the code MSB first against an AC-coupled peak detector and a
comparator, and freezes it. No amplitude loop runs afterwards. A
self-biased squaring buffer turns XIN into CLK_OUT. Power-down and an ATE
bypass, which passes a tester clock forced on XIN, are pins. The search FSM
runs on its own supply behind a PMOS header, which is off in power-down,
and a small always-on part releases it and holds its outputs low. The core
(amplifier, DAC, bias lines, feedback resistor and gate stopper) is drawn.

```
  XIN o--+-- gate stopper -- NMOS amplifier --+--o XOUT
         |        rhigh feedback XOUT to XIN  |
         |        6-bit PMOS DAC from IREF ---+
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
| RESET_N | input | FSM reset, asserted low, asynchronous |
| PD | input | power-down when high, its falling edge is the enable edge |
| BYPASS | input | amplifier, DAC and detector off, CLK_OUT follows XIN, FSM held in reset |
| WAIT[3:0] | input | search time base N = 2^(WAIT+2) CLK cycles, 1 or more |
| CLK_OUT | output | 25 MHz clock |
| READY | output | code frozen, or bypass, low in power-down |
| CODE[5:0] | output | frozen code, for test |

## 2 Results

Two sets of runs are given. The extracted column comes from the first
clean-clone run of `.ci/run` on this circuit, with the core simulated from
its extracted layout (capacitance only) and every other block from its
schematic. That run stopped calibrate at its 90-minute limit and the
three-code detector-threshold bench at 15 minutes, so those figures are
missing there. The schematic column comes from single runs of `signoff sim
signoff/aurvex.toml BENCH --corner C --schematic`, each named in the
table. The detector-threshold figures come from single `signoff sim` runs
made while the detector was rebuilt, and the core view of their ss_hot and
ff_cold runs (schematic or extracted) was not recorded. The four corners are tt,
ss_hot, ss_cold and ff_cold, in that order.

| Row | Limit | View | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance, full code (ohm) | 250 min | extracted | 444 | 412 | 486 | 479 | met |
| | | schematic, negres | 449 | 416 | 490 | 484 | |
| Negative resistance, stretch (ohm) | 500 min | extracted | 444 | 412 | 486 | 479 | missed, stretch |
| XIN peak-to-peak, motional arm removed (mV) | 10 max | extracted | 0.0001 | 0.001 | 0.009 | 0.0 | met |
| Enable to XIN at 0.7 V peak-to-peak (us) | 12 max | extracted | 8.50 | 8.64 | 7.41 | 7.26 | met |
| | | schematic, startup | 8.36 | 8.64 | | | |
| Enable to CLK_OUT at crystal frequency (us) | 15 max | extracted | 1.50 | 1.75 | 2.08 | 1.04 | met |
| | | schematic, startup | 1.48 | 1.77 | | | |
| Power-down current, 1.32 V, 85 C (uA) | 1 max | extracted | | | | 0.298 | met |
| | | schematic, powerdown | | | | 0.300 | |
| Bypass duty cycle (%) | 45 to 55 | extracted | 49.6 | 49.6 | 49.3 | 49.7 | met |
| Bypass, CLK_OUT off its rail with the clock stopped (V) | 0.12 max | extracted | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
| Bypass static current (uA) | 5 max | extracted | 0.004 | 0.011 | 0.0002 | 0.004 | met |
| Detector threshold, codes 32, 48, 63 (V) | 0.47 to 0.67 | design runs, detector_threshold | 0.584 to 0.596 | 0.635 to 0.655 | 0.642 to 0.651 | 0.532 to 0.541 | met |
| VDDL settling after PD falls (ns) | 250 max | schematic, wakeup | 10.7 | 16.4 | 16.1 | 6.9 | met |
| Wake-up errors | 0 | schematic, wakeup | 0 | 0 | 0 | 0 | met |

The schematic runs of startup at ss_cold and ff_cold and of calibrate at tt
were stopped to free the machine for CI and gave no figure. The calibrate
rows (XIN swing, drive level, duty cycle, freeze time, supply current and
clock) have no figure on this circuit yet. A plain ngspice run at tt on the
schematic core with an earlier state of the detector froze code 21 at
0.580 V peak-to-peak, 26.3 uW, 51.3% duty cycle, 24.982 MHz, 64.6 us and
0.302 mA.

The mismatch rows are judged at tt on ten fixed-seed samples, from the
extracted-core CI run. Each range is the mean plus and minus three sigma.

| Row | Limit | Result | Status |
|---|---|---|---|
| Detector threshold at code 32 (V) | 0.51 to 0.65 | 0.565 to 0.605 | met |
| Squarer duty cycle at 0.4 V peak-to-peak (%) | 45 to 55 | 50.8 to 51.7 | met |
| Squarer duty cycle at 0.7 V peak-to-peak (%) | 45 to 55 | 50.7 to 51.4 | met |
| Comparator input offset before trim, one sigma (mV) | 5 max | 2.34 | met |

The drawn core is signed off on its own by `signoff run signoff/core.toml`
(SIGNOFF PASS in the same clean-clone run). It measures 76.6 by 239.3 um
(18,337 um2) with 1,453 fF of extracted wiring, has zero DRC errors and an
LVS match, and meets negative resistance at every corner after extraction.
Its own rule script finds no LU.b or wide-metal spacing violation, and the
DAC step from code 31 to code 32 is 7.9 to 9.4 uA over ten mismatch samples.
The corner crossings are recorded in `doc/crossings.rst`. Rows that are not
met or not built yet stand in `signoff/pending`, which CI prints.

![Drawn core](doc/img/core_layout.png)

The drawn core, made by `make layout-png`.

## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE
d_cosim and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, the
IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for the
search logic, Magic and netgen for sign-off, and Python 3 with pytest,
matplotlib and klayout.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make sim     # calibrate bench at the typical corner, plot in build/sim/calibrate_tt.png
make layout  # drawn core in build/gds/core.gds
make flow    # search logic through the stock OpenROAD flow, routed SPICE in build/flow
make test    # logic and Python tests, signoff run on signoff/core.toml, then on signoff/aurvex.toml
make crossings         # corner crossings, outside CI
make model-records     # model sweeps of threshold spread and WAIT, doc/model_records.rst
make datasheet-curves  # negative resistance against load, jitter estimate, comparator offset
```

`make sim` takes about 25 minutes on one core. The run times of `make
test` are given in `doc/bench_times.rst`.

## 4 Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | hand-written subcircuits: core, detector, comparator, squarer, logic supply, the analog top and the logic top |
| rtl/ | search FSM, always-on part and logic top (SystemVerilog) and their Yosys script |
| model/ | real-number SystemVerilog model (crystal envelope, detector and comparator, closed loop with the product RTL) and its bench script |
| flow/ | configuration, constraints and scripts of the stock OpenROAD flow for both logic parts |
| layout/ | klayout.db scripts: the drawn core, the own rule checks and the layout plot |
| crossings/ | configuration of the corner crossings, run outside CI |
| bench/ | ngspice benches, bench models of the crystal, board and bias generator, the d_cosim wrapper and the waveform measurements |
| tests/ | FSM testbenches (sequencing, bench around the model, reset), measurement, model and rule-script tests, test inputs in tests/cases, planted faults |
| signoff/ | sign-off configurations of the oscillator and the drawn core, the locked limits and the pending list |
| doc/ | datasheet and its curves, model records, design-review table, design notes, corner crossings and bench run times |
