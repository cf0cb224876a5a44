# ---------------------------------------------------------------------------
# aurvex_aon.sdc  Constraints of the always-on part
# ---------------------------------------------------------------------------

current_design aurvex_aon

set clk_period 500

create_clock -name CLK -period $clk_period [get_ports CLK]

# Inputs from the search FSM
set inputs [get_ports {SEARCH_CODE[*] FROZEN}]
set_input_delay -max [expr 0.2 * $clk_period] -clock CLK $inputs
set_input_delay -min 0                        -clock CLK $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

# Asynchronous controls
# RESET_N, PD and BYPASS clear the release synchroniser at any time, and
# ALIVE rises with the switched supply. The two release stages absorb both.
set_false_path -from [get_ports {RESET_N PD BYPASS ALIVE}]

# Outputs
# ENABLE is timed again as an input of the search FSM. CODE and READY drive
# the DAC and the pin, which sample nothing, so only their arrival is bounded.
set_output_delay -max [expr 0.2 * $clk_period] -clock CLK [all_outputs]
set_output_delay -min 0                        -clock CLK [get_ports ENABLE]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
