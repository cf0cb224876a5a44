* Aurvex detector threshold bench, core drive at code 32
.include spice/core.sp
.include spice/detector.sp
.include spice/comparator.sp
.include bench/xtal.sp
.include bench/bias.sp
.include bench/enable.sp

* ---------------------------------------------------------------------------
* Core at code 32, board, crystal, detector and comparator
* ---------------------------------------------------------------------------
* Of the codes that settle above the threshold at every corner, code 32 grows
* through it slowest, so its trip is the closest to a static threshold.
Rhi   vdd    hi    200
Rlo   lo     0     200
Xcore xin xout iref pd byp hi lo lo lo lo lo vdd 0 core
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
* 0.26 V peak-to-peak, so the core's own growth at code 32 reaches the
* threshold within about 3 us instead of the 13 us from the enable step alone.
* The bias and the detector have settled by then.
Ikick xxtal.m1 xxtal.m2 pulse(0 1m 2u 1n 1n 2n 1)

Rh1   vdd    half  1meg
Rh2   half   0     1meg

.control
save v(xin) v(out) v(half)
tran 0.2n 9u 0 0.4n

let trip = -1
let top = -1
let bottom = 1e3
meas tran trip when v(out)=v(half) rise=1 from=2u
if trip gt 0
  let start = trip - 80n
  meas tran top max v(xin) from=$&start to=$&trip
  meas tran bottom min v(xin) from=$&start to=$&trip
end
if top gt bottom
  let swing = top - bottom
  let trip_us = trip * 1e6
  echo "trips at $&trip_us us"
  echo "thr_pp_v = $&swing"
else
  echo "detector_threshold_single: comparator never rose"
end
.endc
.end
