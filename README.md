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

RESULTS_TABLE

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

`make sim` takes about half an hour on one core. `make test` runs every
bench at every corner and takes about an hour on eight cores.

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
