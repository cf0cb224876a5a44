* ---------------------------------------------------------------------------
* detector.sp  AC-coupled peak detector and offset reference
* ---------------------------------------------------------------------------

.subckt detector XIN IOFS VBN PEAK REF PD BYPASS VDD VSS

* enable gate
* Long PMOS and short NMOS keep power-down leakage low. In this kit a long
* NMOS leaks more than a short one at the fast corner and 85 C.
XPG1   ENN   PD     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XPG2   EN    BYPASS ENN   VDD  sg13_lv_pmos w=0.5u l=0.3u
XNG1   EN    PD     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XNG2   EN    BYPASS VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XPG3   ENB   EN     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XNG3   ENB   EN     VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* Bias from IOFS
* ---------------------------------------------------------------------------
* IOFS flows in RB and the mirror diode, so VB (the IOFS pin) sits about
* 0.19 V above VBN and both followers rest near 0.25 V.
* 18.6 kohm, 0.19 V at 10 uA
XRB    IOFS  VBN    VSS   rppd w=0.5u l=36u
* five 1u/2u fingers, 2 uA each, the unit of every NMOS mirror
XMD    VBN   VBN    VSS   VSS  sg13_lv_nmos w=5u l=2u ng=5
XNOFF  VBN   ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* AC coupling
* ---------------------------------------------------------------------------
* 1 pF with 250 kohm to VB: 0.25 us, so XIN's level drop with amplitude
* has gone before the next trial
XCC    XIN   NODE   cap_cmim w=26u l=26u
XRBIAS IOFS  NODE   VSS   rhigh w=0.5u l=85u

* ---------------------------------------------------------------------------
* Peak follower and hold
* ---------------------------------------------------------------------------
XPPK   DPK   ENB    VDD   VDD  sg13_lv_pmos w=2u l=0.3u
* same 4u/2u as the replica, 8 um2 for matching
XMPK   DPK   NODE   PEAK  VSS  sg13_lv_nmos w=4u l=2u
* 2 pF, droops 8 mV per 40 ns cycle at the bleed current
XCH    PEAK  VSS    cap_cmim w=36u l=36u
* bleed of about 0.4 uA, lets the hold follow a falling envelope at 0.2 V/us
XMBL   PEAK  VBN    VSS   VSS  sg13_lv_nmos w=1u l=10u
XNPK   PEAK  ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Replica follower
* ---------------------------------------------------------------------------
* 500 kohm and 1 pF: 0.5 us, leaves under 1% of the 25 MHz swing at AVG
XRLP   NODE  AVG    VSS   rhigh w=0.5u l=170u
XCLP   AVG   VSS    cap_cmim w=26u l=26u
XPRP   DRP   ENB    VDD   VDD  sg13_lv_pmos w=2u l=0.3u
XMRP   DRP   AVG    RS    VSS  sg13_lv_nmos w=4u l=2u
* six fingers, 12 uA: the 10 uA of ROFS plus 2 uA in the replica
XMSR   RS    VBN    VSS   VSS  sg13_lv_nmos w=6u l=2u ng=6

* ---------------------------------------------------------------------------
* Offset current into ROFS
* ---------------------------------------------------------------------------
* The series switch opens the branch in power-down, since the long mirror
* NMOS alone leaks about 40 nA at the fast corner and 85 C.
XNSO   VBP   EN     DNO   VSS  sg13_lv_nmos w=0.5u l=0.13u
* 1:1 copy of IOFS
XMNO   DNO   VBN    VSS   VSS  sg13_lv_nmos w=5u l=2u ng=5
XMPD   VBP   VBP    VDD   VDD  sg13_lv_pmos w=5u l=2u ng=5
XPOFF  VBP   EN     VDD   VDD  sg13_lv_pmos w=0.5u l=0.3u
XMPO   REF   VBP    VDD   VDD  sg13_lv_pmos w=5u l=2u ng=5
* 19.7 kohm, 0.2 V at 10 uA, sets the threshold near 0.58 V peak-to-peak
XROFS  REF   RS     VSS   rppd w=0.5u l=38u
XNREF  REF   ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* estimated wire load along the long resistors
Cwnode NODE  VSS    20f
Cwavg  AVG   VSS    10f

.ends detector
