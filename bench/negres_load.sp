negres_load: Pierce core impedance at 25 MHz against the crystal load
* ---------------------------------------------------------------------------
* negres_load.sp  Negative resistance against load capacitance, full code
* ---------------------------------------------------------------------------
.include spice/core.sp
.include bench/xtal.sp

.option method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Load capacitance
* ---------------------------------------------------------------------------
* Both board capacitors scale from 15 pF and 22 pF by one factor, chosen so
* that with 2 pF of pad, package and IP input on each side the series load
* C1 C2 / (C1 + C2) equals load_pf. The factor is the root of
* 330 k^2 + (74 - 37 CL) k + 4 - 4 CL = 0, with CL in pF.
.param load_pf = 10
.param scale   = {(37*load_pf - 74 + sqrt((74 - 37*load_pf)**2 + 5280*(load_pf - 1))) / 660}
.param c_xin   = {15e-12 * scale}
.param c_xout  = {22e-12 * scale}

* package and board of bench/xtal.sp with scaled load capacitors
.subckt board_load xin xout xa xb
Cpadi  xin  0    1p
Lbondi xin  pi   1n
Ltrci  pi   xa   3n
Cpado  xout 0    1p
Lbondo xout po   1n
Ltrco  po   xb   3n
Cpkg   xa   xb   0.2p
Lc1    xa   c1n  0.5n
C1     c1n  0    {c_xin}
Lc2    xb   c2n  0.5n
C2     c2n  0    {c_xout}
.ends board_load

* supply and controls
vdd     vdd   0  {vdd}
vpd     pd_s  0  0
rpd     pd_s  pd 1k
vbyp    by_s  0  0
rbyp    by_s  byp 1k
rcode5  vdd   code5 1k
rcode4  vdd   code4 1k
rcode3  vdd   code3 1k
rcode2  vdd   code2 1k
rcode1  vdd   code1 1k
rcode0  vdd   code0 1k

* ---------------------------------------------------------------------------
* Impedance across the crystal terminals
* ---------------------------------------------------------------------------
iref    iref  0  dc 10u
xcore   xin xout iref pd byp code5 code4 code3 code2 code1 code0 vdd 0 core
xboard  xin xout xa xb board_load
xshunt  xa xb xtal_c0
iprobe  xa xb dc 0 ac 1

.control
ac lin 11 20meg 30meg
let zre = real(v(xb) - v(xa))
meas ac zre25 find zre at=25e6
if zre25 < 0
  let nr = -zre25
  echo "nr_ohm = $&nr"
else
  echo "ERROR: Re(Z) at 25 MHz is not negative ($&zre25 ohm)"
end
.endc
.end
