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
bypass, which passes a tester clock forced on XIN, are pins.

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
| IOFS | analog | detector offset current, 10 uA sourced by the bias generator |
| CLK | input | 2 MHz FSM clock, free-running |
| RESET_N | input | FSM reset, asserted low, asynchronous |
| PD | input | power-down when high, its falling edge is the enable edge |
| BYPASS | input | amplifier, DAC and detector off, CLK_OUT follows XIN, FSM held in reset |
| WAIT[3:0] | input | search time base N = 2^(WAIT+2) CLK cycles, 1 or more |
| CLK_OUT | output | 25 MHz clock |
| READY | output | code frozen, or bypass, low in power-down |
| CODE[5:0] | output | frozen code, for test |

## 2 Results

Every figure below comes from `signoff run signoff/aurvex.toml`, run by
`.ci/run` in a clean clone on the schematic netlists (no layout is drawn or
extracted yet). The FSM acts through d_cosim in `calibrate` and as
synthesised kit cells in `powerdown`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Negative resistance, full code (ohm) | 250 min | 430 | 400 | 471 | 463 | met |
| Negative resistance, stretch (ohm) | 500 min | 430 | 400 | 471 | 463 | missed, stretch |
| XIN peak-to-peak 120 us after enable (V) | 0.4 to 0.7 | 0.584 | 0.567 | 0.541 | 0.607 | met |
| Drive level (uW) | 100 max | 26.6 | 25.1 | 23.0 | 28.7 | met |
| Output duty cycle (%) | 45 to 55 | 51.3 | 51.2 | 51.4 | 51.3 | met |
| Code frozen after enable (us) | 70 max | 64.6 | 64.6 | 64.6 | 64.6 | met |
| Frozen code | | 22 | 22 | 17 | 22 | |
| Supply current after calibration (mA) | 0.9 max | 0.315 | | | | met |
| CLK_OUT frequency (MHz) | 24.9 to 25.1 | 24.982 | 24.981 | 24.982 | 24.984 | met |
| XIN peak-to-peak, motional arm removed (mV) | 10 max | 0.016 | 0.032 | 0.036 | 0.005 | met |
| Enable to XIN at 0.7 V peak-to-peak (us) | 12 max | 7.14 | 7.72 | 7.48 | 6.76 | met |
| Enable to CLK_OUT at crystal frequency (us) | 15 max | 0.93 | 1.22 | 1.75 | 0.67 | met |
| Power-down current, 1.32 V, 85 C (uA) | 1 max | | | | 1.80 | missed, pending |
| Detector threshold, XIN peak-to-peak (V) | 0.47 to 0.67 | 0.589 to 0.609 | 0.574 to 0.597 | 0.564 to 0.576 | 0.607 to 0.621 | met |
| Bypass duty cycle (%) | 45 to 55 | 49.6 | 49.6 | 49.3 | 49.7 | met |
| Bypass, CLK_OUT off its rail with the clock stopped (V) | 0.12 max | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met |
| Bypass static current (uA) | 5 max | 0.004 | 0.011 | 0.0002 | 0.005 | met |

The detector threshold is given for codes 32, 48 and 63, lowest to
highest. Rows that are not met or not built yet stand in `signoff/pending`,
which CI prints. The model, the FSM bench and reset rows, and the FSM flow
are not built yet.

![Calibration at the typical corner](doc/img/calibrate_tt.png)

XIN, CODE and CLK_OUT of the `calibrate` bench at tt, from the same run.

## 3 Set-up

The project needs the sign-off command `signoff`, ngspice 45 with XSPICE
d_cosim and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, the
IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with pytest and matplotlib.
Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

```
make sim     # calibrate bench at the typical corner, plot in build/sim/calibrate_tt.png
make test    # FSM tests, measurement tests, then signoff run on signoff/aurvex.toml
```

`make sim` takes about 25 minutes on one core. `make test` runs every
bench at every corner and took 34 minutes on eight cores.

## 4 Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| spice/ | hand-written subcircuits: core, detector, comparator, squarer and the analog top |
| rtl/ | search FSM (SystemVerilog) and its Yosys script |
| bench/ | ngspice benches, bench models of the crystal, board and bias generator, the d_cosim wrapper and the waveform measurements |
| tests/ | FSM testbench, measurement tests and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design-review table, design notes and bench wall times |
