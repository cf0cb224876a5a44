* ---------------------------------------------------------------------------
* comparator.sp  PMOS-input OTA comparator with full-swing output
* ---------------------------------------------------------------------------

.subckt comparator INP INM VBN OUT PD BYPASS VDD VSS

* enable gate
XPG1  ENN   PD     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XPG2  EN    BYPASS ENN   VDD  sg13_lv_pmos w=0.5u l=0.3u
XNG1  EN    PD     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XNG2  EN    BYPASS VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPG3  ENB   EN     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XNG3  ENB   EN     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* PMOS bias line from VBN
* ---------------------------------------------------------------------------
* series switch opens the branch in power-down (long NMOS leakage)
XNSB  VBP   EN     DNB   VSS  sg13_lv_nmos w=0.5u l=0.13u
* two detector mirror units, 4 uA
XMNB  DNB   VBN    VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2
XMPB  VBP   VBP    VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2
XPOFF VBP   EN     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u

* ---------------------------------------------------------------------------
* Five-transistor OTA
* ---------------------------------------------------------------------------
* tail 8 uA
XMT   TAIL  VBP    VDD   VDD  sg13_lv_pmos w=4u l=1u ng=4
* Wide pair in weak inversion keeps the tail in saturation with inputs up
* to 0.45 V at 1.08 V. 8 um2 each for about 1 mV of offset.
XM1   D1    INP    TAIL  TAIL sg13_lv_pmos w=8u l=1u ng=4
XM2   O1    INM    TAIL  TAIL sg13_lv_pmos w=8u l=1u ng=4
XM3   D1    D1     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2
XM4   O1    D1     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2
XNO1  O1    ENB    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* M5 repeats M3 and M6 repeats the bias diode, so the stage trips with the
* OTA balanced. The current-source load bounds the current while O1 swings
* only to the tail node.
XNS5  O2    EN     D5    VSS  sg13_lv_nmos w=1u l=0.13u
XM5   D5    O1     VSS   VSS  sg13_lv_nmos w=2u l=2u ng=2
XM6   O2    VBP    VDD   VDD  sg13_lv_pmos w=2u l=1u ng=2
* holds O2 high in power-down, so OUT is low
XPO2  O2    EN     VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u

XPI   OUT   O2     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XNI   OUT   O2     VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
