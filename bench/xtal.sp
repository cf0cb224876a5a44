* ---------------------------------------------------------------------------
* xtal.sp  Bench crystal, package and board models
* ---------------------------------------------------------------------------

* 25 MHz fundamental, Q 400, runs at 25.000 MHz into a 10 pF load
.subckt xtal_q400 a b
Lm    a  m1  128.9u
Cm    m1 m2  322.3f
Vsense m2 m3 0
R1    m3 b   50
C0    a  b   3p
.ends xtal_q400

* same crystal at Q 50000 (series resonance 24.9976 MHz)
.subckt xtal_q50k a b
Lm    a  m1  15.92m
Cm    m1 m2  2.547f
Vsense m2 m3 0
R1    m3 b   50
C0    a  b   3p
.ends xtal_q50k

* motional arm removed, shunt capacitance only
.subckt xtal_c0 a b
C0    a  b   3p
.ends xtal_c0

* ---------------------------------------------------------------------------
* Package and board, one instance for both pins
* ---------------------------------------------------------------------------
* xin, xout: die pads; xa, xb: crystal terminals on the board
.subckt board xin xout xa xb
Cpadi  xin  0    1p
Lbondi xin  pi   1n
Ltrci  pi   xa   3n
Cpado  xout 0    1p
Lbondo xout po   1n
Ltrco  po   xb   3n
* package pin-to-pin capacitance, adds to the crystal's C0
Cpkg   xa   xb   0.2p
* board load capacitors with their mounting inductance
Lc1    xa   c1n  0.5n
C1     c1n  0    15p
Lc2    xb   c2n  0.5n
C2     c2n  0    22p
.ends board
