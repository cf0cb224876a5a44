* Aurvex bypass bench, tester clock on XIN, stopped low and high
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp

* Each tester edge rings the package near 1.7 GHz, where Gear at the burst
* steps (about 0.03 ns) has a numerical Q of about 70 and damps the ringing
* that the squarer sees, so this deck integrates by the trapezoidal method.
.option method=trap

* supply and controls
Vdd   vdd    0     {vdd}
Vpd   pd_s   0     0
Rpd   pd_s   pd    200
Vbyp  byp_s  0     {vdd}
Rbyp  byp_s  byp   200

* bias generator on, its branches in the IP open
Vgen  vgen   0     {vdd}
Irefn vgen   refn  10u
Irefp refp   0     10u
Xbias iref iofs refn refp vgen 0 bias_generator
Rcode vdd    code  100

* tester clock at the crystal terminal, 25 MHz bursts with 1 ns edges
* Each edge rings the package at GHz, so a burst costs far more steps than
* a stopped window. The first burst carries the duty-cycle measurement, the
* two short ones set the level before each stop.
* run 1 to 2.28 us, low to 102.3 us, run 102.3 to 102.5 us, high to
* 202.5 us, run to 202.7 us
Vrun1 tst_a  0      pulse(0 {vdd}  1u     1n 1n 19n 40n 32)
Vrun2 tst_b  tst_a  pulse(0 {vdd}  102.3u 1n 1n 19n 40n 5)
Vhigh tst_c  tst_b  pwl(0 0 102.5u 0 102.501u {vdd})
Vrun3 tst_d  tst_c  pulse(0 {-vdd} 202.5u 1n 1n 19n 40n 5)
Rtst  tst_d  xa     50

Xana  xin xout iref iofs pd byp code code code code code code cmp clk_out vdd 0 aurvex_analog
Xbrd  xin xout xa xb board
Cclk  clk_out 0 100f

.control
save v(clk_out) v(xin) v(vdd) i(vdd)
tran 1n 203u 0 100n
meas tran vsup find v(vdd) at=2u
let half = vsup / 2

* duty cycle while the clock runs
meas tran tr1 when v(clk_out)=$&half rise=10
meas tran tr2 when v(clk_out)=$&half rise=30
meas tran tf1 when v(clk_out)=$&half fall=1 td=$&tr1
let duty = 100 * (tf1 - tr1) / ((tr2 - tr1) / 20)
echo "bypass_duty_pct = $&duty"

* CLK_OUT must hold the level of the stopped clock
meas tran lowmax max v(clk_out) from=2.5u to=102.3u
meas tran highmin min v(clk_out) from=102.7u to=202.5u
let stop_error = lowmax
let high_error = vsup - highmin
if high_error gt stop_error
  let stop_error = high_error
end
echo "bypass_stop_error_v = $&stop_error"

* static supply current while stopped
meas tran ilow avg i(vdd) from=50u to=100u
meas tran ihigh avg i(vdd) from=150u to=200u
let static = -1e6 * ilow
if -1e6 * ihigh gt static
  let static = -1e6 * ihigh
end
echo "bypass_static_ua = $&static"
.endc
.end
