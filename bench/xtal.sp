* ---------------------------------------------------------------------------
* xtal.sp  Bench crystal, package and board models
* ---------------------------------------------------------------------------

* 25 MHz fundamental, Q 400, runs at 25.000 MHz into a 10 pF load
* At another load Cm is solved so that its series value with C0, the package's
* 0.2 pF and the load stays that at 10 pF, which holds the frequency. Lm, and
* with it Q and the envelope time constant, stays fixed.
.subckt xtal_q400 a b params: load_pf=10
.param shunt_pf  = 3.2
.param series_pf = {0.3223 * (shunt_pf + 10) / (0.3223 + shunt_pf + 10)}
.param retune    = {(shunt_pf + load_pf) / (shunt_pf + load_pf - series_pf)
+                   / ((shunt_pf + 10) / (shunt_pf + 10 - series_pf))}
Lm    a  m1  128.9u
* The factor is applied as m so that the default keeps the exact 322.3 fF.
Cm    m1 m2  322.3f m={retune}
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
* Both load capacitors scale from 15 and 22 pF by one factor, so that with the
* pad, package and IP input on each side the series load equals load_pf. That
* side capacitance is taken as 2.095 pF, the value at which 15 and 22 pF make
* exactly 10 pF, and the factor is the positive root of
* 330 k^2 + 37 (p - CL) k + p^2 - 2 p CL = 0 (p and CL in pF).
.subckt board xin xout xa xb params: load_pf=10
.param side_pf = {(sqrt(449) - 17) / 2}
.param scale   = {(37 * (load_pf - side_pf) + sqrt((37 * (load_pf - side_pf))**2
+                 - 1320 * (side_pf**2 - 2 * side_pf * load_pf))) / 660}
Cpadi  xin  0    1p
Lbondi xin  pi   1n
Ltrci  pi   xa   3n
Cpado  xout 0    1p
Lbondo xout po   1n
Ltrco  po   xb   3n
* package pin-to-pin capacitance, adds to the crystal's C0
Cpkg   xa   xb   0.2p
* board load capacitors with their mounting inductance, the factor applied as
* m so that the default keeps the exact 15 and 22 pF
Lc1    xa   c1n  0.5n
C1     c1n  0    15p  m={scale}
Lc2    xb   c2n  0.5n
C2     c2n  0    22p  m={scale}
.ends board
