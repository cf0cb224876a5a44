* ---------------------------------------------------------------------------
* core.sp  Pierce amplifier, feedback bias and current DAC
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------
.subckt core_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends core_inv

.subckt core_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xpb y   b mid vdd sg13_lv_pmos w=2u   l=0.13u ng=1
xna y   a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y   b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends core_nor2

* ---------------------------------------------------------------------------
* DAC bit driver
* ---------------------------------------------------------------------------
* gate = mirror line when code is high, else VDD
* No enable input is needed, because the mirror line is pulled to VDD and cut
* from IREF whenever the core is off.
.subckt core_bit_driver code mirror gate vdd vss
xinv code codeb vdd vss core_inv

* transmission gate to the mirror line
* The NMOS half stays. At ss_cold the mirror line sits near 0.5 V, where a
* PMOS alone brings bit 4 to only 69% of its current 1 us after switch-on.
* The PMOS is twice as wide for the lower hole mobility.
xtn  gate code  mirror vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp  gate codeb mirror vdd sg13_lv_pmos w=2u l=0.13u ng=1

* off state
xoff gate code  vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends core_bit_driver

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
.subckt core XIN XOUT IREF PD BYPASS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* enable
xnor PD BYPASS en VDD VSS core_nor2

* amplifier
* Main device 960 um at 0.3 um, gm/ID near 20 at 0.63 mA at ff, 1.08 V,
* 85 C. The cascode moves the main device's Cgd off XIN-XOUT and cuts the
* output conductance, which width alone never did.
xamp    drain gate  VSS   VSS sg13_lv_nmos w=960u l=0.3u  ng=96
xcas    XOUT  vcas  drain VSS sg13_lv_nmos w=480u l=0.13u ng=48
xstop   XIN   gate  VSS       rppd  w=4u l=2u b=0

* cascode bias
* One DAC unit into a replica of the cascode finger on 0.2 V of rppd, so the
* main device keeps 0.17 to 0.23 V of drain whatever its threshold.
xpcas   vcas  mirror VDD VDD sg13_lv_pmos w=8u  l=1u    ng=1
xrcas   vcas  vcas  rsrc  VSS sg13_lv_nmos w=10u l=0.13u ng=1
xrsrc   rsrc  VSS   VSS       rppd  w=1u l=20u b=3
xcvcas  vcas  VDD   cap_cmim w=40u l=40u

* XOUT lift at full code
* Through the full-code phase and the code-32 trial (CODE5 high) XOUT keeps
* the level of the earlier core, at the main VGS plus about 4 uA through the
* feedback resistor, so the rail still bounds the search's peak drive and the
* held-reset drive.
xplift  lift  mirror VDD VDD sg13_lv_pmos w=8u  l=1u    ng=1
xnlift  lift  lift  VSS   VSS sg13_lv_nmos w=4u  l=1u    ng=1
xsink   XIN   lift  sw    VSS sg13_lv_nmos w=1.5u l=1u   ng=1
xsw     sw    CODE5 VSS   VSS sg13_lv_nmos w=2u l=0.13u  ng=1

* XOUT level servo, codes under 32
* Out of the rail XIN averages near VSS and below it at ff, 1.08 V, 85 C, so
* the lift is drawn by a sink whose gate rides on XIN through xcs: it
* conducts at XIN's crests, where its drain is high, and hardly at the
* troughs. The servo sets the sink's gate bias vb so that XOUT averages
* 0.52 VDD, which keeps its trough above the cascode's knee and its crest
* under the DAC's at 1.08 V for swings up to about 0.65 V.
* 12 um at 0.5 um: about 15 uA at the crossing with vb near 0.15 V, low
* enough in moderate inversion that the troughs stay small. Its source
* switch opens while CODE5 is high, because at full-code swing the gate's
* crests alone would turn it on and lift XOUT into the DAC's knee.
xms     XIN   gs    mss   VSS sg13_lv_nmos w=12u l=0.5u  ng=2
xmssw   mss   code5b VSS  VSS sg13_lv_nmos w=4u  l=0.13u ng=1
xinvc5  CODE5 code5b VDD  VSS core_inv
* 1.5 pF, about fifteen times the sink's gate, so that gs follows XIN into
* its troughs and the sink carries little back into XIN below VSS. The top
* plate is gs, which leaves the bottom plate's substrate capacitance on XIN.
* High-pass near 0.8 MHz with xrb.
xcs     gs    XIN   cap_cmim w=32u l=32u
xrb     gs    vb    VSS       rhigh w=1u l=20u b=3
* Loop capacitor: 500 um2 of PMOS gate in inversion, about 6 pF, keeps the
* loop under the ring of the bias network (feedback resistor, C1, gm) near
* 1 MHz, yet fast enough to follow the envelope after a trial's step.
xcc     VDD   vz    VDD   VDD sg13_lv_pmos w=50u l=10u ng=5
* Loop zero. Where the swing fills XOUT's window, as at ff, 1.08 V, 85 C,
* XOUT's level sets the swing through the knees, and the swing sets the
* sink's current over the crystal's envelope time, about 5 us. An integrator
* alone leaves that loop ringing near 90 kHz. 0.15 Mohm puts a zero near
* 170 kHz, and xcv, 1 pF, ends the proportional part near 1 MHz, under the
* ring of the bias network.
xrz     vz    vb    VSS       rhigh w=1u l=25u b=3
xcv     vb    VDD   cap_cmim w=26u l=26u
* vb is held at VSS while CODE5 is high and in power-down. At the first code
* under 32 the swing is still that of the code-32 trial, which needs about
* that bias, and the servo climbs as the swing falls.
xhold   vb    CODE5 VSS   VSS sg13_lv_nmos w=1u  l=0.13u ng=1
xinven  en    enb   VDD   VSS core_inv
xvboff  vb    enb   VSS   VSS sg13_lv_nmos w=1u  l=0.13u ng=1
* Error amplifier: PMOS pair at 0.26 VDD, NMOS mirror, so vb reaches down to
* a few tens of mV. The tail is one 64th of a DAC unit, about 0.16 uA.
xtail   tail  mirror VDD  VDD sg13_lv_pmos w=1u  l=8u    ng=1
xp1     o1    vt    tail  VDD sg13_lv_pmos w=4u  l=2u    ng=1
xp2     vb    xlp   tail  VDD sg13_lv_pmos w=4u  l=2u    ng=1
xn1     o1    o1    VSS   VSS sg13_lv_nmos w=2u  l=2u    ng=1
xn2     vb    o1    VSS   VSS sg13_lv_nmos w=2u  l=2u    ng=1
* XOUT halved and filtered: 0.09 Mohm and 2 pF, a pole at 0.9 MHz, so the
* 25 MHz ripple at the pair is about 10 mV.
xrs1    XOUT  xlp   VSS       rhigh w=1u l=30u b=3
xrs2    xlp   VSS   VSS       rhigh w=1u l=30u b=3
xcf     xlp   VDD   cap_cmim w=36u l=36u
* target 0.26 VDD, about 3 uA, off in power-down
xrt1    VDD   vt    VSS       rhigh w=1u l=37u b=3
xrt2    vt    tb    VSS       rhigh w=1u l=13u b=3
xtsw    tb    en    VSS   VSS sg13_lv_nmos w=2u  l=0.13u ng=1

* Bias settles in about 0.5 us after enable at the rhigh corners with 17 pF on
* XIN, and X^2/R across the crystal stays near 6 ohm.
xfb     XOUT XIN  VSS     rhigh w=1u l=10u b=3

* power-down clamp
* Thick oxide, so that with PD low and XIN 0.2 V below VSS at the ff, 1.08 V,
* 85 C crossing it stays far under threshold and carries no current back.
xclamp  XIN  PD   VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* reference diode and its series switch
* One unit at IREF, so one DAC unit carries 10 uA.
xdiode  mirror mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=1
xiref   mirror en     IREF VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmrpu   mirror en     VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* XOUT ripple decoupling
* XOUT couples into the mirror and the two largest gate lines through the
* DAC's gate-drain capacitance, which the 10 uA diode can not hold at
* 25 MHz. About 2 pF on each adds 15 to 20 ohm of negative resistance.
xcmir   mirror VDD    cap_cmim w=36u l=36u
xcg5    gate5  VDD    cap_cmim w=36u l=36u
xcg4    gate4  VDD    cap_cmim w=26u l=26u

* bit drivers
xbit5 CODE5 mirror gate5 VDD VSS core_bit_driver
xbit4 CODE4 mirror gate4 VDD VSS core_bit_driver
xbit3 CODE3 mirror gate3 VDD VSS core_bit_driver
xbit2 CODE2 mirror gate2 VDD VSS core_bit_driver
xbit1 CODE1 mirror gate1 VDD VSS core_bit_driver
xbit0 CODE0 mirror gate0 VDD VSS core_bit_driver

* DAC units
* Unit 8u/1u: knee near 0.15 V at 10 uA, 1 Mohm out, 8 um2 of gate for
* matching. Each bit repeats the unit finger.
xdac5   XOUT gate5 VDD VDD sg13_lv_pmos w=256u l=1u ng=32
xdac4   XOUT gate4 VDD VDD sg13_lv_pmos w=128u l=1u ng=16
xdac3   XOUT gate3 VDD VDD sg13_lv_pmos w=64u  l=1u ng=8
xdac2   XOUT gate2 VDD VDD sg13_lv_pmos w=32u  l=1u ng=4
xdac1   XOUT gate1 VDD VDD sg13_lv_pmos w=16u  l=1u ng=2
xdac0   XOUT gate0 VDD VDD sg13_lv_pmos w=8u   l=1u ng=1

.ends core
