* Aurvex powerdown bench, PD high, bypass off, CLK running
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include spice/logic_supply.sp
.include build/flow/aurvex_fsm.sp
.include build/flow/aurvex_aon.sp
.include spice/aurvex_logic.sp
.include bench/xtal.sp
.include bench/bias.sp

* supply and controls
Vdd   vdd    0     {vdd}
Vpd   pd_s   0     {vdd}
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200
Vrst  rst_s  0     {vdd}
Rrst  rst_s  rstn  200
Vclk  clk_s  0     pulse(0 {vdd} 0 1n 1n 249n 500n)
Rclk  clk_s  clk   200
Rw3   wait3  0     200
Rw2   wait2  0     200
Rw1   wait1  vdd   200
Rw0   wait0  0     200

* bias generator off with PD
Vgen  vgen   0     {vdd}
Irefn vgen   refn  0
Irefp refp   0     0
Xbias iref iofs refn refp vgen 0 bias_generator

Xana  xin xout iref iofs pd byp code5 code4 code3 code2 code1 code0 cmp clk_out vdd 0 aurvex_analog
Xlog  clk rstn pd byp wait3 wait2 wait1 wait0 cmp code5 code4 code3 code2 code1 code0 ready vdd 0 aurvex_logic
Xbrd  xin xout xa xb board
Xxtal xa xb xtal_q400
Cclk  clk_out 0 100f

.control
save i(vdd)
tran 1n 20u 0 5n
meas tran isupply avg i(vdd) from=10u to=20u
if isupply gt 0
  echo "powerdown: supply current flows into the source"
else
  let idd = -isupply * 1e6
  echo "idd_ua = $&idd"
end
.endc
.end
