squarer_noise: squarer noise at its trip point and the added jitter
* ---------------------------------------------------------------------------
* squarer_noise.sp  Squarer jitter estimate from .noise
* ---------------------------------------------------------------------------
.include spice/squarer.sp

* KLU breaks .noise in ngspice, so the sparse solver is forced.
.option sparse

Vdd   vdd    0     {vdd}
Vpd   pd_s   0     0
Rpd   pd_s   pd    200  noisy=0
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200  noisy=0

* ---------------------------------------------------------------------------
* XIN drive and squarer
* ---------------------------------------------------------------------------
* The bench resistors are silent, so that only the squarer's own devices
* count. The crystal and core noise on XIN is not the squarer's to add.
Vxin  xin_s  0     dc 0.3 ac 1
Rxin  xin_s  xin   50   noisy=0
Cxin  xin    0     2p

Xsq   xin clk_out pd byp vdd 0 squarer
Cclk  clk_out 0    100f

.control
op
let trip_v = v(xsq.sin)
let split_mv = 1e3 * abs(v(xsq.gout) - v(xsq.sin))
echo "trip_v = $&trip_v"
echo "stage_split_mv = $&split_mv"

* gain to the merge node at the signal frequency
ac lin 1 25meg 25meg
let gain25 = mag(v(xsq.gout) / v(xin))
echo "gain_25mhz = $&gain25"
set gain = $&gain25

* Both NOR stages sit at their trip points, so gout is still linear. The
* sizing chain after it is left out, because its input slope is the
* product of both stage gains.
noise v(xsq.gout) vxin dec 20 1k 10g
setplot noise2
let vn_out = onoise_total
let vn_in_uv = 1e6 * vn_out / $gain
echo "vn_in_uv = $&vn_in_uv"

* slew of a 25 MHz sine at its mid-point, pi Vpp f
let slew_400 = pi * 0.4 * 25e6
let slew_700 = pi * 0.7 * 25e6
let jitter_400 = 1e12 * vn_out / $gain / slew_400
let jitter_700 = 1e12 * vn_out / $gain / slew_700
echo "jitter_400mv_ps = $&jitter_400"
echo "jitter_700mv_ps = $&jitter_700"
.endc
.end
