servo: XOUT level servo after the step from the code-32 trial, Q 400
* ---------------------------------------------------------------------------
* servo.sp  Start-up and stability of the XOUT level servo
* ---------------------------------------------------------------------------
.include spice/core.sp
.include bench/xtal.sp

* step cap and tolerance of the calibrate bench
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Supply, enable and code
* ---------------------------------------------------------------------------
* Full code from the enable edge at 1 us, the code-32 trial from 8 us, and
* from 12 us a code under 32, at which the servo takes over from the
* full-code lift. The detector and the squarer are left out, so the run is
* the core's alone.
.param code = 18
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {floor(code) - 2 * floor(code / 2)}

vdd   vdd     0  {vdd}
vpd   pd_s    0  pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd   pd_s    pd 200
vbyp  byp     0  0
iref  iref    0  pwl(0 0 1u 0 1.1u 10u)

vc5   code5_d 0  pwl(0 {vdd} 12u {vdd} 12.001u 0)
vc4   code4_d 0  pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd * bit4})
vc3   code3_d 0  pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd * bit3})
vc2   code2_d 0  pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd * bit2})
vc1   code1_d 0  pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd * bit1})
vc0   code0_d 0  pwl(0 {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd * bit0})
rc5   code5_d code5 200
rc4   code4_d code4 200
rc3   code3_d code3 200
rc2   code2_d code2 200
rc1   code1_d code1 200
rc0   code0_d code0 200

* ---------------------------------------------------------------------------
* Core, package, board and crystal
* ---------------------------------------------------------------------------
xcore xin xout iref pd byp code5 code4 code3 code2 code1 code0 vdd 0 core
xbrd  xin xout xa xb board
xxtal xa xb xtal_q400

* A limit cycle of the servo shows as a swing of XOUT's cycle mean. At
* ss_cold the servo climbs from VSS for about 6 us after the step and then
* rings at about 300 kHz, halving every half-period, so the record runs 28 us
* past the step.
.control
save v(xin) v(xout)
tran 0.4n 40u 0 0.4n
set wr_singlescale
set wr_vecnames
wrdata servo.dat v(xin) v(xout)
.endc
.end
