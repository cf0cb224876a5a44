# ---------------------------------------------------------------------------
# synth.tcl  Search logic synthesis to kit standard cells
# ---------------------------------------------------------------------------

yosys -import

set cells   $::env(CELLS)
set build   $::env(FSM_BUILD)
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $cells/spice/sg13g2_stdcell.spice

# Scalar pins of each part, in the order of its SPICE subcircuit
set parts {
  aurvex_fsm {
    file   rtl/aurvex_fsm.sv
    inputs {CLK ENABLE WAIT3 WAIT2 WAIT1 WAIT0 CMP}
    outputs {CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FROZEN ALIVE}
    ports {
      .CLK    (CLK),
      .ENABLE (ENABLE),
      .WAIT   ({WAIT3, WAIT2, WAIT1, WAIT0}),
      .CMP    (CMP),
      .CODE   ({CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
      .FROZEN (FROZEN),
      .ALIVE  (ALIVE)}
  }
  aurvex_aon {
    file   rtl/aurvex_aon.sv
    inputs {CLK RESET_N PD BYPASS ALIVE SEARCH5 SEARCH4 SEARCH3 SEARCH2 SEARCH1
            SEARCH0 FROZEN}
    outputs {ENABLE CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 READY}
    ports {
      .CLK         (CLK),
      .RESET_N     (RESET_N),
      .PD          (PD),
      .BYPASS      (BYPASS),
      .ALIVE       (ALIVE),
      .SEARCH_CODE ({SEARCH5, SEARCH4, SEARCH3, SEARCH2, SEARCH1, SEARCH0}),
      .FROZEN      (FROZEN),
      .ENABLE      (ENABLE),
      .CODE        ({CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
      .READY       (READY)}
  }
}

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

foreach {part spec} $parts {
  array set info $spec

  # Mapping
  # The kit cells instantiated in the RTL (clock gates, isolation) are kept
  # as they are, because their pin order matters in power-down.
  design -reset
  read_liberty -lib $liberty
  read_slang $info(file) --top $part
  hierarchy -check -top $part
  synth -top $part -flatten
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  splitnets
  opt_clean -purge
  check -assert
  tee -q -o $build/${part}_stat.txt stat -liberty $liberty
  write_verilog -noattr $build/${part}_syn.v

  # Scalar wrapper
  set pins [open $build/${part}_pins.v w]
  set all [concat $info(inputs) $info(outputs)]
  puts $pins "module $part ([join $all {, }]);"
  puts $pins "  input  [join $info(inputs) {, }];"
  puts $pins "  output [join $info(outputs) {, }];"
  puts $pins "  ${part}_core core ($info(ports));"
  puts $pins "endmodule"
  close $pins

  # SPICE netlist, supplies VDD and VSS of its own
  design -reset
  read_verilog $build/${part}_syn.v
  yosys rename $part ${part}_core
  read_verilog $build/${part}_pins.v
  hierarchy -top $part
  flatten
  opt_clean -purge
  read_verilog -noblackbox $build/kit_cell_shells.v
  hierarchy -check -top $part
  add -global_input VDD 1
  add -global_input VSS 1
  setattr -mod -set blackbox 1 sg13g2_*
  setattr -mod -unset top
  write_spice -pos VDD -neg VSS $build/$part.sp
}
