* ---------------------------------------------------------------------------
* squarer.sp  XIN squaring buffer with bypass path
* ---------------------------------------------------------------------------
.subckt squarer XIN CLK_OUT PD BYPASS VDD VSS

* input coupling
* 0.5 pF against about 15 fF of gate: under 3% loss at 25 MHz
XCC   XIN  sin  cap_cmim w=18u l=18u
* self-bias through 1 Mohm seen as R/(1+A) at sin, corner near 2 MHz
XRB   sout sin  VSS rhigh w=0.5u l=350u

* self-biased stage, NOR3 with PD and BYPASS
* The feedback holds the average of sout at the trip point, and sout is
* nearly square, so the trip point sets the duty cycle. The 4.5u/0.8u ratio
* puts it near VDD/2. Long L keeps the mid-rail current near 15 uA.
XMP1a sp1  PD      VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMP1b sp2  BYPASS  sp1  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMP1  sout sin     sp2  VDD sg13_lv_pmos w=4.5u l=0.5u
XMN1  sout sin     VSS  VSS sg13_lv_nmos w=0.8u l=0.5u
XMN1a sout PD      VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMN1b sout BYPASS  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* bypass select, DC path from XIN
XMPBi bypb BYPASS  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u
XMNBi bypb BYPASS  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMPTa tp1  bypb    VDD  VDD sg13_lv_pmos w=1.2u l=0.13u
XMPT  tpass XIN    tp1  VDD sg13_lv_pmos w=1.2u l=0.13u
XMNT  tpass XIN    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMNTa tpass bypb   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* merge, NOR2 of the two paths
* same series-PMOS shape as the first stage so both trip points track
XMP2a gp1  tpass   VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
* always on, repeats the second switch of the first stage
XMP2b gp2  VSS     gp1  VDD sg13_lv_pmos w=4u   l=0.13u ng=2
XMP2  gout sout    gp2  VDD sg13_lv_pmos w=4.5u l=0.5u
XMN2  gout sout    VSS  VSS sg13_lv_nmos w=0.8u l=0.5u
XMN2a gout tpass   VSS  VSS sg13_lv_nmos w=0.8u l=0.5u

* sizing chain to 100 fF
XMP3  c1   gout    VDD  VDD sg13_lv_pmos w=1.5u l=0.13u
XMN3  c1   gout    VSS  VSS sg13_lv_nmos w=0.6u l=0.13u
XMP4  CLK_OUT c1   VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=2
XMN4  CLK_OUT c1   VSS  VSS sg13_lv_nmos w=2.4u l=0.13u ng=2

* estimated wire load
Cwsin sin  VSS 5f
Cwgo  gout VSS 5f
.ends squarer
