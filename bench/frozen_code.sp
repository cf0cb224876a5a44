frozen_code: whole circuit at a frozen code after a full-code start, Q 400
* ---------------------------------------------------------------------------
* frozen_code.sp  Settled XIN and drive level at a forced code
* ---------------------------------------------------------------------------
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include spice/squarer.sp
.include spice/aurvex_analog.sp
.include bench/xtal.sp
.include bench/bias.sp
.include bench/enable.sp

* Step and reltol of the calibrate bench. Its d_cosim FSM makes ngspice lower
* trtol to 1, so the same is set here to keep the time-step control alike.
.option reltol=1e-3 trtol=1

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------
* Full code from the start, the frozen code from 10 us
.param code = 20
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {floor(code) - 2 * floor(code / 2)}

Vc5   code5_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit5})
Vc4   code4_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit4})
Vc3   code3_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit3})
Vc2   code2_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit2})
Vc1   code1_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit1})
Vc0   code0_d 0 pwl(0 {vdd} 10u {vdd} 10.001u {vdd * bit0})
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

.control
save v(xin) v(xout) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(v.xxtal.vsense)
tran 0.4n 60u 0 0.4n

* code read back from the pins
meas tran vsup find v(vdd) at=59u
let half = vsup / 2
let pins = 32 * (v(code5) gt half) + 16 * (v(code4) gt half) + 8 * (v(code3) gt half)
+ + 4 * (v(code2) gt half) + 2 * (v(code1) gt half) + (v(code0) gt half)
meas tran forced find pins at=59u
echo "code = $&forced"

* settled swing, drive level and XOUT's trough, 56 to 60 us
meas tran xin_high max v(xin) from=56u to=60u
meas tran xin_low min v(xin) from=56u to=60u
meas tran xout_floor_v min v(xout) from=56u to=60u
meas tran motional_rms rms i(v.xxtal.vsense) from=56u to=60u
let swing = xin_high - xin_low
let drive = 50 * motional_rms * motional_rms * 1e6
echo "xin_pp_v = $&swing"
echo "drive_uw = $&drive"
.endc
.end
