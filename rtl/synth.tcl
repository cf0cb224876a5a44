# ---------------------------------------------------------------------------
# synth.tcl  Search FSM synthesis to kit standard cells
# ---------------------------------------------------------------------------

yosys -import

set cells   $::env(CELLS)
set build   $::env(FSM_BUILD)
set rtl     $::env(FSM_RTL)
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $cells/spice/sg13g2_stdcell.spice

# Mapping
read_liberty -lib $liberty
read_slang $rtl --top aurvex_fsm
hierarchy -check -top aurvex_fsm
synth -top aurvex_fsm -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
check -assert
tee -q -o $build/aurvex_fsm_stat.txt stat -liberty $liberty
write_verilog -noattr $build/aurvex_fsm_syn.v

# Scalar pins in the order of the SPICE subcircuit
set pins [open $build/aurvex_fsm_pins.v w]
puts $pins {module aurvex_fsm (CLK, RESET_N, PD, BYPASS, WAIT3, WAIT2, WAIT1, WAIT0,
                   CMP, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, READY);
  input  CLK, RESET_N, PD, BYPASS, WAIT3, WAIT2, WAIT1, WAIT0, CMP;
  output CODE5, CODE4, CODE3, CODE2, CODE1, CODE0, READY;
  aurvex_fsm_core core (
    .CLK     (CLK),
    .RESET_N (RESET_N),
    .PD      (PD),
    .BYPASS  (BYPASS),
    .WAIT    ({WAIT3, WAIT2, WAIT1, WAIT0}),
    .CMP     (CMP),
    .CODE    ({CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
    .READY   (READY));
endmodule}
close $pins

# Cell shells with the kit's SPICE port order, supplies added below
# They are read as ordinary modules because add -global_input skips blackboxes.
set source [open $spice r]
set shells [open $build/kit_cell_shells.v w]
while {[gets $source line] >= 0} {
  if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} continue
  set signals [lrange $ports 0 end-2]
  puts $shells "module $name ([join $signals {, }]);"
  if {[llength $signals]} { puts $shells "  inout [join $signals {, }];" }
  puts $shells "endmodule"
}
close $source
close $shells

# SPICE netlist
design -reset
read_verilog $build/aurvex_fsm_syn.v
yosys rename aurvex_fsm aurvex_fsm_core
read_verilog $build/aurvex_fsm_pins.v
hierarchy -top aurvex_fsm
flatten
opt_clean -purge
read_verilog -noblackbox $build/kit_cell_shells.v
hierarchy -check -top aurvex_fsm
add -global_input VDD 1
add -global_input VSS 1
setattr -mod -set blackbox 1 sg13g2_*
setattr -mod -unset top
write_spice -pos VDD -neg VSS $build/aurvex_fsm.sp
