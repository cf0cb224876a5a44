* Aurvex squarer duty cycle bench, 0.4 and 0.7 V peak-to-peak on XIN
.include spice/squarer.sp

Vdd   vdd    0     {vdd}
Vpd   pd_s   0     0
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200

* ---------------------------------------------------------------------------
* XIN drive
* ---------------------------------------------------------------------------
* 0.4 V peak-to-peak to 6 us, then 0.7 V, about the 0.3 V level that XIN
* holds at the calibrated swing. The second sine starts on a whole cycle.
Vlow  xin_a  0     sin(0.3 0.2 25meg)
Vstep xin_s  xin_a sin(0 0.15 25meg 6u)
Rxin  xin_s  xin   50
* pad, core gate and detector coupling
Cxin  xin    0     2p

Xsq   xin clk_out pd byp vdd 0 squarer
Cclk  clk_out 0    100f

Rh1   vdd    half  1meg
Rh2   half   0     1meg

.control
save v(clk_out) v(half)
tran 0.1n 12u 0 0.2n

* twenty cycles at the end of each amplitude, after the self-bias has settled
let r1 = -1
let r2 = -1
let f1 = -1
meas tran r1 when v(clk_out)=v(half) rise=1 from=4u
meas tran r2 when v(clk_out)=v(half) rise=21 from=4u
meas tran f1 when v(clk_out)=v(half) fall=1 from=$&r1
if r2 gt r1
  let duty = 100 * (f1 - r1) / ((r2 - r1) / 20)
  echo "duty_low_pct = $&duty"
else
  echo "squarer_duty: no clock at 0.4 V peak-to-peak"
end

let r1 = -1
let r2 = -1
let f1 = -1
meas tran r1 when v(clk_out)=v(half) rise=1 from=10u
meas tran r2 when v(clk_out)=v(half) rise=21 from=10u
meas tran f1 when v(clk_out)=v(half) fall=1 from=$&r1
if r2 gt r1
  let duty = 100 * (f1 - r1) / ((r2 - r1) / 20)
  echo "duty_high_pct = $&duty"
else
  echo "squarer_duty: no clock at 0.7 V peak-to-peak"
end
.endc
.end
