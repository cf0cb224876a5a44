dac_step: XOUT current step of the core DAC across the major carry
* ---------------------------------------------------------------------------
* dac_step.sp  DAC step from code 31 to code 32 at a held XOUT
* ---------------------------------------------------------------------------
.include spice/core.sp
.include bench/bias.sp

.option method=gear reltol=1e-4

* supply and controls
vdd     vdd    0      {vdd}
vpd     pd_s   0      0
rpd     pd_s   pd     1k
vbyp    by_s   0      0
rbyp    by_s   byp    1k
vc5     c5_s   0      0
vc4     c4_s   0      {vdd}
vc3     c3_s   0      {vdd}
vc2     c2_s   0      {vdd}
vc1     c1_s   0      {vdd}
vc0     c0_s   0      {vdd}
rc5     c5_s   code5  1k
rc4     c4_s   code4  1k
rc3     c3_s   code3  1k
rc2     c2_s   code2  1k
rc1     c1_s   code1  1k
rc0     c0_s   code0  1k

* 10 uA IREF through the bench bias generator
vgen    vgen   0      {vdd}
irefn   vgen   refn   10u
irefp   refp   0      0
xbias   iref   iofs   refn refp vgen 0 bias_generator
riofs   iofs   0      1meg

* XOUT held near its operating level, XIN at VSS
* With XIN free, the XOUT level servo that runs below code 32 pulls XIN down
* at code 31, where the held XOUT sits under its target, and lets it go at
* code 32, so the amplifier's current would swamp the step. XIN held at VSS
* keeps the amplifier off in both, and the step is the DAC's alone.
xcore   xin xout iref pd byp code5 code4 code3 code2 code1 code0 vdd 0 core
rhold   xout   hold   10
vhold   hold   0      0.40
vxin    xin    0      0

* The servo's sense divider hangs on rhigh alone at DC, and with one
* mismatch draw at tt the operating point found a false solution with it
* near 1e14 V. Its true level is half of XOUT.
.nodeset v(xcore.xlp)=0.2

.control
op
let i31 = i(vhold)
let v31 = v(xout)
let vsup = v(vdd)
set i31 = "$&i31"
set v31 = "$&v31"
set vsup = "$&vsup"
alter vc5 dc = $vsup
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let step_ua = (i(vhold) - $i31) * 1e6
echo "dac_step_ua = $&step_ua"
echo "xout_v = $v31"
.endc
.end
