negres: Pierce core impedance across the crystal terminals, full code
* ---------------------------------------------------------------------------
* negres.sp  Negative resistance and full-code gm of the core
* ---------------------------------------------------------------------------
.include spice/core.sp
.include bench/xtal.sp

.option method=gear reltol=1e-4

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
xboard  xin xout xa xb board
xshunt  xa xb xtal_c0

* 1 A AC into xb out of xa, so V(xb, xa) is the impedance
iprobe  xa xb dc 0 ac 1

* ---------------------------------------------------------------------------
* Amplifier transconductance at rest
* ---------------------------------------------------------------------------
* A second core keeps its self-bias. XIN is driven through a large capacitor
* and XOUT is held at AC ground, so the XOUT current is gm less 1/R of the
* feedback resistor (about 0.015 mS, read as lower gm).
iref2   iref2 0  dc 10u
xgm     gxin gxout iref2 pd byp code5 code4 code3 code2 code1 code0 vdd 0 core
vdrive  gdrv  0  dc 0 ac 1
cdrive  gdrv  gxin  1
cshort  gxout gsh   1
vsense  gsh   0  dc 0

* ---------------------------------------------------------------------------
* Output conductance at rest
* ---------------------------------------------------------------------------
* A third core with XIN held at AC ground and XOUT driven, so the XOUT
* current is g_o of the amplifier and the DAC plus 1/R of the feedback
* resistor.
iref3   iref3 0  dc 10u
xgo     oxin oxout iref3 pd byp code5 code4 code3 code2 code1 code0 vdd 0 core
cground oxin  0  1
vout    odrv  0  dc 0 ac 1
cout    odrv  oxout 1

.control
op
let xin_rest   = v(xin)
let xout_rest  = v(xout)
let drain_rest = v(xcore.drain)
let vcas_rest  = v(xcore.vcas)
echo "xin_rest_v = $&xin_rest"
echo "xout_rest_v = $&xout_rest"
echo "drain_rest_v = $&drain_rest"
echo "vcas_rest_v = $&vcas_rest"

ac dec 100 1meg 5g
let zre = real(v(xb) - v(xa))
let gm  = -real(i(vsense))
meas ac zre25 find zre at=25e6
meas ac gm25 find gm at=1e6
if zre25 < 0
  let nr = -zre25
  echo "nr_ohm = $&nr"
else
  echo "ERROR: Re(Z) at 25 MHz is not negative ($&zre25 ohm)"
end
let go = -real(i(vout))
meas ac go1 find go at=1e6
if go1 > 0
  let go_us = go1 * 1e6
  echo "go_us = $&go_us"
else
  echo "ERROR: no output conductance measured"
end
if gm25 > 0
  let gm_ms = gm25 * 1000
  echo "gm_ms = $&gm_ms"
else
  echo "ERROR: no transconductance measured"
end
.endc
.end
