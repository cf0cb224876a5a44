# ---------------------------------------------------------------------------
# aurvex_fsm.sdc  Constraints of the switched search FSM
# ---------------------------------------------------------------------------

current_design aurvex_fsm

set clk_period 500

create_clock -name CLK -period $clk_period [get_ports CLK]

# Inputs
# ENABLE comes from the always-on part one clock-to-output after the edge.
# A minimum of zero times it as if it left at the bare port clock, ahead of
# this block's own tree, so hold is repaired with margin.
set inputs [get_ports {ENABLE WAIT[*]}]
set_input_delay -max [expr 0.2 * $clk_period] -clock CLK $inputs
set_input_delay -min 0                        -clock CLK $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# Comparator, synchronised on entry
set_false_path -from [get_ports CMP]

# Outputs
# CODE and FROZEN reach the DAC and READY through the isolation gates, and
# no clocked stage samples them again, so only their arrival is bounded.
set_output_delay -max [expr 0.2 * $clk_period] -clock CLK [all_outputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
