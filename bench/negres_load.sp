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
* The board of bench/xtal.sp scales both load capacitors by one factor so
* that the series load equals load_pf.
.param load_pf = 10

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
xboard  xin xout xa xb board load_pf={load_pf}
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
