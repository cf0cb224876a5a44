* Aurvex calibrate bench, whole circuit, Q 400, FSM by d_cosim
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp
.include bench/enable.sp

* The ngspice default reltol halves the step count against the 1e-4 of the
* other benches and keeps this 121 us run inside its time limit. The startup
* bench moved by 0.5% between the two at tt.
.option reltol=1e-3

* series load of the board, 10 pF in the product
.param load_pf = 10

* ---------------------------------------------------------------------------
* FSM pins
* ---------------------------------------------------------------------------
Vrst  rst_s  0     pwl(0 0 0.5u 0 0.501u {vdd})
Rrst  rst_s  rstn  200
Vclk  clk_s  0     pulse(0 {vdd} 0.1u 1n 1n 249n 500n)
Rclk  clk_s  clk   200
Rw3   wait3  0     200
Rw2   wait2  0     200
Rw1   wait1  vdd   200
Rw0   wait0  0     200
Cclkp clk    0     5f

* ---------------------------------------------------------------------------
* Search FSM
* ---------------------------------------------------------------------------
* Both bridge thresholds sit at VDD/2. With a gap between them the bridge
* passes an unknown state on every edge, which Icarus takes as two edges.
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

* FSM output drivers into the core's code pins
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
Xbrd  xin xout xa xb board load_pf={load_pf}
Xxtal xa xb xtal_q400 load_pf={load_pf}
Cclk  clk_out 0 100f

.control
save v(xin) v(xout) v(clk_out) v(ready) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0) v(xana.ref) i(v.xxtal.vsense) i(vdd)
* The d_cosim bridges make ngspice lower trtol from 7 to 1 for the whole
* circuit. At 3 the figures stay within 1% of the run at 1 at every corner
* with about a fifth fewer time points, and at 5 the drive falls by 1.1%.
set xtrtol=3
tran 0.4n 121u 0 0.4n

* frozen code and the replica sink's headroom
meas tran vsup find v(vdd) at=120u
let half = vsup / 2
let code = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
meas tran frozen find code at=120u
echo "code = $&frozen"
meas tran replica_sink_vds find v(xana.ref) at=120u

set wr_singlescale
set wr_vecnames
wrdata calibrate.dat v(xin) v(xout) v(clk_out) v(ready) code i(v.xxtal.vsense) i(vdd)
.endc
.end
