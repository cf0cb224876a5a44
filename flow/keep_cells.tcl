# ---------------------------------------------------------------------------
# keep_cells.tcl  Protect the kit cells instantiated in the RTL
# ---------------------------------------------------------------------------

# The clock gates and isolation gates carry their enable on a chosen pin, so
# the resizer may neither swap their inputs nor replace them.
set kept [get_cells -quiet {clock_gate release_gate frozen_gate code_hold*}]
if { [llength $kept] == 0 } {
  error "keep_cells: no hand-placed kit cell found in $::env(DESIGN_NAME)"
}

# Supplies first
# global_connect skips a dont-touch instance, which would leave these cells'
# supply pins on no net at all.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $kept
puts "keep_cells: [llength $kept] cells kept"
