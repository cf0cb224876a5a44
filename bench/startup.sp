* Aurvex startup bench, full code, Q 400
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp
.include bench/enable.sp

* The calibrate bench's reltol at a 0.2 ns step moves both start times by
* under 0.3% at tt against reltol 1e-4 at 0.1 ns, in 40% of the CPU time.
* The calibrate bench's 0.4 ns step moved the XIN start by 1.7%.
.option reltol=1e-3

* full code forced
Rcode vdd code 100

Xana  xin xout iref iofs pd byp code code code code code code cmp clk_out vdd 0 aurvex_analog
Xbrd  xin xout xa xb board
Xxtal xa xb xtal_q400
Cclk  clk_out 0 100f

.control
save v(xin) v(clk_out) v(cmp)
tran 0.1n 16u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(xin) v(clk_out) v(cmp)
.endc
.end
