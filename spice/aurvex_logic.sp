* ---------------------------------------------------------------------------
* aurvex_logic.sp  Search logic top, switched and always-on parts
* ---------------------------------------------------------------------------
* The supply block and both synthesised parts are included by each bench
* beside this file.

.subckt aurvex_logic CLK RESET_N PD BYPASS WAIT3 WAIT2 WAIT1 WAIT0 CMP
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY VDD VSS

Xsupply PD VDDL VDD VSS logic_supply

* search FSM on VDDL
Xsearch CLK enable WAIT3 WAIT2 WAIT1 WAIT0 CMP
+ search5 search4 search3 search2 search1 search0 frozen alive VDDL VSS aurvex_fsm

* release and isolation on VDD
Xaon    CLK RESET_N PD BYPASS alive search5 search4 search3 search2 search1 search0
+ frozen enable CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY VDD VSS aurvex_aon
.ends aurvex_logic
