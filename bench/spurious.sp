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

* full code forced
rcode   vdd   code  100

* analog top, package and board, crystal shunt capacitance only
xana    xin xout iref iofs pd byp code code code code code code cmp clk_out vdd 0 aurvex_analog
xboard  xin xout xa xb board
xshunt  xa xb xtal_c0
cclk    clk_out 0 100f

.control
save v(xin)
tran 0.05n 6u 0 0.05n
meas tran xin_max max v(xin) from=5u to=6u
meas tran xin_min min v(xin) from=5u to=6u
if xin_max >= xin_min
  let xin_pp_mv = (xin_max - xin_min) * 1000
  echo "xin_pp_mv = $&xin_pp_mv"
else
  echo "ERROR: XIN swing not measured"
end
.endc
.end
