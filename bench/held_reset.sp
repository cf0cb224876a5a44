* Aurvex held-reset bench, whole circuit, Q 400, RESET_N and PD low, FSM by d_cosim
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp

* same tolerance and step cap as the calibrate bench
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Supply, pins and bias
* ---------------------------------------------------------------------------
* PD is low from the start, so no enable edge starts the crystal. The bias
* generator comes up at 1 us instead, the time of the calibrate bench's
* enable edge, and the DAC current it brings kicks the crystal.
Vdd   vdd    0     {vdd}
Vpd   pd_s   0     0
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200
Vgen  vgen   0     {vdd}
Irefn vgen   refn  pwl(0 0 1u 0 1.1u 10u)
Irefp refp   0     pwl(0 0 1u 0 1.1u 10u)
Xbias iref iofs refn refp vgen 0 bias_generator

* RESET_N held low for the whole run
Vrst  rst_s  0     0
Rrst  rst_s  rstn  200
Vclk  clk_s  0     pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
Rclk  clk_s  clk   200
Rw3   wait3  0     200
Rw2   wait2  0     200
Rw1   wait1  vdd   200
Rw0   wait0  0     200
Cclkp clk    0     5f

* ---------------------------------------------------------------------------
* Search logic
* ---------------------------------------------------------------------------
* Bridges as in the calibrate bench, thresholds at VDD/2
Ain   [clk rstn pd byp wait3 wait2 wait1 wait0 cmp]
+     [d_clk d_rstn d_pd d_byp d_wait3 d_wait2 d_wait1 d_wait0 d_cmp] pin_in
.model pin_in adc_bridge (in_low = {0.5 * vdd} in_high = {0.5 * vdd}
+                         rise_delay = 50p fall_delay = 50p)
Afsm  [d_clk d_rstn d_pd d_byp d_wait3 d_wait2 d_wait1 d_wait0 d_cmp]
+     [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready] fsm
.model fsm d_cosim (simulation = "ivlng" delay = 1n
+                   sim_args = ["$ROOT/build/fsm/aurvex_fsm_cosim.vvp"])
Aout  [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ready]
+     [code5_d code4_d code3_d code2_d code1_d code0_d ready] pin_out
.model pin_out dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5 * vdd}
+                          t_rise = 100p t_fall = 100p)

Rc5   code5_d code5 200
Rc4   code4_d code4 200
Rc3   code3_d code3 200
Rc2   code2_d code2 200
Rc1   code1_d code1 200
Rc0   code0_d code0 200

* ---------------------------------------------------------------------------
* Analog top, package, board and crystal
* ---------------------------------------------------------------------------
Xana  xin xout iref iofs pd byp code5 code4 code3 code2 code1 code0 cmp clk_out vdd 0 aurvex_analog
Xbrd  xin xout xa xb board
Xxtal xa xb xtal_q400
Cclk  clk_out 0 100f

* The record ends at 30 us, where a 50 us run at ff_cold put the drive of the
* last microsecond within 0.03% of the microsecond before and within 0.3% of
* the drive at 50 us. The change first fell under 1% at 20 us, where the
* drive was still 2.4% under that at 50 us.
.control
save v(xin) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xxtal.vsense)
* step tolerance of the calibrate bench
set xtrtol=3
tran 0.4n 30u 0 0.4n

let half = v(vdd) / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)

set wr_singlescale
set wr_vecnames
wrdata held_reset.dat v(xin) code i(v.xxtal.vsense)
.endc
.end
