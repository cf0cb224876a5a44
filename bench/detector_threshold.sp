* Aurvex detector threshold bench, core drive at codes 32, 48 and 63
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include bench/xtal.sp
.include bench/bias.sp

* ---------------------------------------------------------------------------
* One channel: bias generator, core, board, crystal, detector and comparator
* ---------------------------------------------------------------------------
.subckt threshold_channel xin out pd byp c5 c4 c3 c2 c1 c0 vdd vgen
* generator references start at the enable edge, as in enable.sp
Irefn vgen   refn  pwl(0 0 1u 0 1.1u 10u)
Irefp refp   0     pwl(0 0 1u 0 1.1u 10u)
Xbias iref iofs refn refp vgen 0 bias_generator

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

* crystal kick
* A 3 pC charge on the motional capacitor 1 us after enable starts XIN near
* 0.26 V peak-to-peak, so the core's own growth reaches the threshold within
* about 3 us instead of the 13 us from the enable step alone. The bias and
* the detector have settled by then.
Ikick xxtal.m1 xxtal.m2 pulse(0 1m 2u 1n 1n 2n 1)
.ends threshold_channel

* ---------------------------------------------------------------------------
* Supply, enable edge and codes
* ---------------------------------------------------------------------------
Vdd   vdd    0     {vdd}
Vgen  vgen   0     {vdd}
Vpd   pd_s   0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd   pd_s   pd    200
Vbyp  byp_s  0     0
Rbyp  byp_s  byp   200
Rhi   vdd    hi    200
Rlo   lo     0     200
Rh1   vdd    half  1meg
Rh2   half   0     1meg

* code 32 = 100000, 48 = 110000, 63 = 111111
X32 xin32 out32 pd byp hi lo lo lo lo lo vdd vgen threshold_channel
X48 xin48 out48 pd byp hi hi lo lo lo lo vdd vgen threshold_channel
X63 xin63 out63 pd byp hi hi hi hi hi hi vdd vgen threshold_channel

.control
save v(xin32) v(xin48) v(xin63) v(out32) v(out48) v(out63) v(half)
tran 0.2n 9u 0 0.4n

foreach code 32 48 63
  let trip = -1
  let top = -1
  let bottom = 1e3
  meas tran trip when v(out$code)=v(half) rise=1 from=2u
  if trip gt 0
    let start = trip - 80n
    meas tran top max v(xin$code) from=$&start to=$&trip
    meas tran bottom min v(xin$code) from=$&start to=$&trip
  end
  if top gt bottom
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
