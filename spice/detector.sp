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
* Offset resistor and bias string
* ---------------------------------------------------------------------------
* The IOFS pin current itself flows in ROFS, RB and the diode, so the offset
* IOFS*ROFS passes no mirror. The replica gate sits at the top of ROFS and
* the AC-coupled input at VB, its bottom.
* 24.8 kohm, 0.25 V at 10 uA, sets the threshold near 0.58 V peak-to-peak.
* 1 um wide so that the 0.01 um width spread is 1%.
XROFS  IOFS  VB     VSS   rppd w=1u l=96u
* 8.8 kohm, 0.09 V, rests the peak follower near 0.23 V. A longer RB raises
* the IOFS pin, and at ss and 1.08 V the generator's PMOS leaves saturation.
XRB    VB    VBN    VSS   rppd w=0.5u l=17u
* five 1u/2u fingers, 2 uA each, the unit of every NMOS mirror
XMD    VBN   VBN    VSS   VSS  sg13_lv_nmos w=5u l=2u ng=5
XNOFF  VBN   ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* AC coupling
* ---------------------------------------------------------------------------
* 1 pF with 250 kohm to VB: 0.25 us, so XIN's level drop with amplitude
* has gone before the next trial
XCC    XIN   NODE   cap_cmim w=26u l=26u
XRBIAS VB    NODE   VSS   rhigh w=0.5u l=85u

* ---------------------------------------------------------------------------
* Peak follower and hold
* ---------------------------------------------------------------------------
XPPK   DPK   ENB    VDD   VDD  sg13_lv_pmos w=2u l=0.3u
* 4u/2u, the replica's finger
XMPK   DPK   NODE   PEAK  VSS  sg13_lv_nmos w=4u l=2u
* 2 pF, droops 8 mV per 40 ns cycle at the bleed current
XCH    PEAK  VSS    cap_cmim w=36u l=36u
* bleed of about 0.4 uA, lets the hold follow a falling envelope at 0.2 V/us
XMBL   PEAK  VBN    VSS   VSS  sg13_lv_nmos w=1u l=10u
XNPK   PEAK  ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Replica follower
* ---------------------------------------------------------------------------
* 250 kohm and 1 pF: 0.25 us, filters the IOFS line and the coupling of
* NODE through RBIAS
XRLP   IOFS  AVG    VSS   rhigh w=0.5u l=85u
XCLP   AVG   VSS    cap_cmim w=26u l=26u
* 4 um at 0.3 um carries the 8 uA with under 20 mV drop
XPRP   DRP   ENB    VDD   VDD  sg13_lv_pmos w=4u l=0.3u
* four fingers of the peak follower's 4u/2u, 2 uA each, keep its current
* density and so the temperature drift of VGS_peak - VGS_replica
XMRP   DRP   AVG    REF   VSS  sg13_lv_nmos w=16u l=2u ng=4
* four diode units, 8 uA
XMSR   REF   VBN    VSS   VSS  sg13_lv_nmos w=4u l=2u ng=4
XNREF  REF   ENB    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u

* estimated wire load along the long resistors
Cwnode NODE  VSS    20f
Cwavg  AVG   VSS    10f

.ends detector
