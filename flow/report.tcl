# ---------------------------------------------------------------------------
# report.tcl  Routed figures of one logic part
# ---------------------------------------------------------------------------

set part    $::env(FLOW_PART)
set results $::env(FLOW_RESULTS)
set logs    $::env(FLOW_LOGS)
set libs    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------------------
# Routed database at both corners
# ---------------------------------------------------------------------------

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

set metrics [open $logs/5_2_route.json r]
set text    [read $metrics]
close $metrics
if { ![regexp {"detailedroute__route__drc_errors": ([0-9]+)} $text -> drc] } {
  error "$part: no DRC count in the detailed-route metrics"
}
if { ![regexp {"detailedroute__antenna__violating__nets": ([0-9]+)} $text -> antenna] } {
  error "$part: no antenna count in the detailed-route metrics"
}

# Signal nets with more than one pin and no wire
set block    [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } continue
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } continue
  if { [$net getWire] eq "NULL" } { incr unrouted }
}

# Physical cells
set fills  0
set decaps 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match sg13g2_fill_* $master] }  { incr fills }
  if { [string match sg13g2_decap_* $master] } { incr decaps }
}

# ---------------------------------------------------------------------------
# Timing over both corners
# ---------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]

# Derate read back
# The arrival of a register-to-register path is made of cell and wire delays
# alone, so its ratio with and without the derate is the derate itself.
proc register_arrival { delay corner } {
  set ends [find_timing_paths -from [all_registers -clock_pins] \
              -to [all_registers -data_pins] -path_delay $delay -corner $corner]
  if { [llength $ends] == 0 } {
    error "no register-to-register path at the $corner corner"
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

set late_derated  [register_arrival max slow]
set early_derated [register_arrival min fast]
unset_timing_derate
set late_plain    [register_arrival max slow]
set early_plain   [register_arrival min fast]
set late_pct      [expr { 100.0 * ($late_derated / $late_plain - 1.0) }]
set early_pct     [expr { 100.0 * (1.0 - $early_derated / $early_plain) }]

# ---------------------------------------------------------------------------
# Figures of this part
# ---------------------------------------------------------------------------

puts [format "%s: route DRC %d, antenna nets %d, unrouted nets %d" $part $drc $antenna $unrouted]
puts [format "%s: fill cells %d, decap cells %d" $part $fills $decaps]
puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $part $setup $hold]
puts [format "%s: derate late %.2f%%, early %.2f%%" $part $late_pct $early_pct]

puts [format "part %s route %d setup %.4f hold %.4f derate %.3f decaps %d" $part \
        [expr { $drc + $antenna + $unrouted }] $setup $hold \
        [expr { min($late_pct, $early_pct) }] $decaps]
