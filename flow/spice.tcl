# ---------------------------------------------------------------------------
# spice.tcl  Routed logic part as a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------

set part    $::env(FLOW_PART)
set results $::env(FLOW_RESULTS)
set output  $::env(FLOW_SPICE)
set synthesised $::env(FLOW_SYNTH_SPICE)
set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# ---------------------------------------------------------------------------
# Subcircuit pins and the routed ports behind them
# ---------------------------------------------------------------------------

set pins(aurvex_fsm) {
  CLK     CLK
  ENABLE  ENABLE
  WAIT3   WAIT[3]
  WAIT2   WAIT[2]
  WAIT1   WAIT[1]
  WAIT0   WAIT[0]
  CMP     CMP
  CODE5   CODE[5]
  CODE4   CODE[4]
  CODE3   CODE[3]
  CODE2   CODE[2]
  CODE1   CODE[1]
  CODE0   CODE[0]
  FROZEN  FROZEN
  ALIVE   ALIVE
}

set pins(aurvex_aon) {
  CLK     CLK
  RESET_N RESET_N
  PD      PD
  BYPASS  BYPASS
  ALIVE   ALIVE
  SEARCH5 SEARCH_CODE[5]
  SEARCH4 SEARCH_CODE[4]
  SEARCH3 SEARCH_CODE[3]
  SEARCH2 SEARCH_CODE[2]
  SEARCH1 SEARCH_CODE[1]
  SEARCH0 SEARCH_CODE[0]
  FROZEN  FROZEN
  ENABLE  ENABLE
  CODE5   CODE[5]
  CODE4   CODE[4]
  CODE3   CODE[3]
  CODE2   CODE[2]
  CODE1   CODE[1]
  CODE0   CODE[0]
  READY   READY
}

set order [concat [dict keys $pins($part)] VDD VSS]

# Same pin order as the synthesised subcircuit
set source [open $synthesised r]
set text   [read $source]
close $source
regsub -all {\n\+} $text { } text
if { ![regexp -line "^\\.SUBCKT $part (.*)\$" $text -> synthesised_order] } {
  error "$part: no subcircuit in $synthesised"
}
if { [join $synthesised_order] ne [join $order] } {
  error "$part: pin order differs from $synthesised"
}

# ---------------------------------------------------------------------------
# Kit cell pin order
# ---------------------------------------------------------------------------

set source [open $kit r]
while { [gets $source line] >= 0 } {
  if { [regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] } {
    set cell_ports($name) $ports
  }
}
close $source

# ---------------------------------------------------------------------------
# Nodes
# ---------------------------------------------------------------------------

read_db $results/6_final.odb
set block [ord::get_db_block]

foreach {pin port} $pins($part) {
  set bterm [$block findBTerm $port]
  if { $bterm eq "NULL" } { error "$part: no port $port in the routed block" }
  set node([[$bterm getNet] getName]) $pin
}

proc node_of { iterm } {
  global node
  set net [$iterm getNet]
  if { $net eq "NULL" } {
    return "open_[[$iterm getInst] getId]_[[$iterm getMTerm] getName]"
  }
  switch [$net getSigType] {
    POWER   { return VDD }
    GROUND  { return VSS }
  }
  set name [$net getName]
  if { [info exists node($name)] } { return $node($name) }
  return "net[$net getId]"
}

# ---------------------------------------------------------------------------
# Netlist, physical cells included
# ---------------------------------------------------------------------------

set lines {}
set count 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![info exists cell_ports($master)] } {
    error "$part: cell $master has no kit subcircuit"
  }
  set nodes {}
  foreach port $cell_ports($master) {
    set iterm [$inst findITerm $port]
    if { $iterm eq "NULL" } { error "$part: $master has no pin $port" }
    set name [node_of $iterm]
    if { $port in {VDD VSS} && $name ne $port } {
      error "$part: supply pin $port of [$inst getName] is not on $port"
    }
    lappend nodes $name
  }
  incr count
  lappend lines "X$count [join $nodes] $master"
}

set sink [open $output w]
puts $sink "* $part, routed by the stock flow, fill cells kept"
puts $sink ""
puts $sink ".SUBCKT $part [join $order]"
puts $sink [join $lines "\n"]
puts $sink ".ENDS $part"
close $sink

puts "$part: $count instances written to $output"
