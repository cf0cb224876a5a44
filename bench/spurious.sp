spurious: XIN with the motional arm removed, package in place, full code
* ---------------------------------------------------------------------------
* spurious.sp  Parasitic oscillation check of the analog top
* ---------------------------------------------------------------------------
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp
.include bench/enable.sp

* Second-order Gear at a 0.05 ns step damps the package modes near 1.7 and
* 3.4 GHz with a numerical Q of about 20 and 5, enough to hide a mode that
* grows, so this deck integrates by the trapezoidal method. reltol 1e-3 makes
* a run with an oscillating mode about three times shorter.
.option method=trap reltol=1e-3

* full code forced
rcode   vdd   code  100

* analog top, package and board, crystal shunt capacitance only
xana    xin xout iref iofs pd byp code code code code code code cmp clk_out vdd 0 aurvex_analog
xboard  xin xout xa xb board
xshunt  xa xb xtal_c0
cclk    clk_out 0 100f

.control
save v(xin)

* The bias settles about 0.5 us after the enable edge at 1 us. A mode with a
* net Q of -800 at 1.7 GHz grows from 1 uV to 10 mV by the start of the window.
tran 0.05n 4u 0 0.05n
meas tran xin_max max v(xin) from=3u to=4u
meas tran xin_min min v(xin) from=3u to=4u
if xin_max >= xin_min
  let xin_pp_mv = (xin_max - xin_min) * 1000
  echo "xin_pp_mv = $&xin_pp_mv"
else
  echo "ERROR: XIN swing not measured"
end
.endc
.end
