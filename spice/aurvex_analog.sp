* ---------------------------------------------------------------------------
* aurvex_analog.sp  Aurvex analog top, four blocks wired
* ---------------------------------------------------------------------------
* The leaf blocks are included by each bench beside this file, so that
* sign-off can swap in their extracted views.

.subckt aurvex_analog XIN XOUT IREF IOFS PD BYPASS
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CMP CLK_OUT VDD VSS

Xcore XIN XOUT IREF PD BYPASS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS core
Xdet  XIN IOFS vbn peak ref PD BYPASS VDD VSS detector
Xcmp  peak ref vbn CMP PD BYPASS VDD VSS comparator
Xsq   XIN CLK_OUT PD BYPASS VDD VSS squarer

* estimated wire loads between the blocks
Cwpeak peak VSS 10f
Cwref  ref  VSS 10f
Cwvbn  vbn  VSS 10f
Cwcmp  CMP  VSS 5f
.ends aurvex_analog
