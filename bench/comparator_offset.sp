* Aurvex comparator input offset bench, slow ramp both ways
.include spice/detector.sp
.include spice/comparator.sp
.include bench/bias.sp
.include bench/enable.sp

* ---------------------------------------------------------------------------
* Detector for VBN, comparator
* ---------------------------------------------------------------------------
* XIN rests at its quiet level, so the detector only supplies the bias line.
Vxin  xin_s  0     0.6
Rxin  xin_s  xin   1k
Xdet  xin iofs vbn peak ref pd byp vdd 0 detector
Xcmp  inp inm vbn out pd byp vdd 0 comparator
* IREF of the generator sinks into a plain load
Riref vdd    iref  20k

* inputs at the reference level of the threshold, hold and follower loads
Vinm  inm_s  0     0.45
Rinm  inm_s  inm   10k
Cinm  inm    0     10f
Vinp  inp_s  0     pwl(0 0.42 3u 0.42 9u 0.48 10u 0.48 16u 0.42)
Rinp  inp_s  inp   10k
Cinp  inp    0     2p

* synchroniser input
Cwout out    0     10f

Rh1   vdd    half  1meg
Rh2   half   0     1meg

.control
save v(inp) v(inm) v(out) v(half)
tran 1n 16u 0 2n

* The rising and falling trips see the same comparator delay on opposite
* ramps, so their mean cancels it.
let up = -1
let down = -1
meas tran up when v(out)=v(half) rise=1 from=3u
meas tran down when v(out)=v(half) fall=1 from=10u
if up gt 0
  if down gt 0
    meas tran inup find v(inp) at=$&up
    meas tran indown find v(inp) at=$&down
    meas tran ref find v(inm) at=$&up
    let offset = 1e3 * ((inup + indown) / 2 - ref)
    let spread = 1e3 * (inup - indown)
    echo "cmp_offset_mv = $&offset"
    echo "cmp_ramp_split_mv = $&spread"
  end
end
.endc
.end
