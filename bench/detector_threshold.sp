* Aurvex detector threshold bench, core drive at codes 32, 48 and 63
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include bench/xtal.sp

* ---------------------------------------------------------------------------
* One channel: core, board, crystal, detector and comparator
* ---------------------------------------------------------------------------
.subckt threshold_channel xin out pd byp c5 c4 c3 c2 c1 c0 vdd
* bias generator follows PD
Iref  iref   0     pwl(0 0 1u 0 1.1u 10u)
Iofs  0      iofs  pwl(0 0 1u 0 1.1u 10u)

Xcore xin xout iref pd byp c5 c4 c3 c2 c1 c0 vdd 0 core
Xbrd  xin xout xa xb board
Xxtal xa xb xtal_q400
Xdet  xin iofs vbn peak ref pd byp vdd 0 detector
Xcmp  peak ref vbn out pd byp vdd 0 comparator

* squarer input coupling as XIN load
Csq   xin    0     0.5p

* wire loads of the analog top, synchroniser input
Cwpeak peak  0     10f
Cwref  ref   0     10f
Cwvbn  vbn   0     10f
Cwout  out   0     10f
.ends threshold_channel

* ---------------------------------------------------------------------------
* Supply, enable edge and codes
* ---------------------------------------------------------------------------
Vdd   vdd    0     {vdd}
Vpd   pd_s   0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200
Rhi   vdd    hi    200
Rlo   lo     0     200
Rh1   vdd    half  1meg
Rh2   half   0     1meg

* code 32 = 100000, 48 = 110000, 63 = 111111
X32 xin32 out32 pd byp hi lo lo lo lo lo vdd threshold_channel
X48 xin48 out48 pd byp hi hi lo lo lo lo vdd threshold_channel
X63 xin63 out63 pd byp hi hi hi hi hi hi vdd threshold_channel

.control
save v(xin32) v(xin48) v(xin63) v(out32) v(out48) v(out63) v(half)
* the code-32 trial trips by 14 us at every corner
tran 0.2n 20u 0 0.4n

foreach code 32 48 63
  let trip = -1
  let top = -1
  let bottom = 1e3
  meas tran trip when v(out$code)=v(half) rise=1 from=1.001u
  if trip > 0
    let start = trip - 80n
    meas tran top max v(xin$code) from=$&start to=$&trip
    meas tran bottom min v(xin$code) from=$&start to=$&trip
  end
  if top > bottom
    let swing = top - bottom
    let trip_us = trip * 1e6
    echo "code $code trips at $&trip_us us"
    echo "thr_pp_v = $&swing"
  else
    echo "detector_threshold: code $code, comparator never rose"
  end
end
.endc
.end
