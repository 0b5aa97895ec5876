# ==============================================================================
#  constraint.sdc   timing of the access control
# ==============================================================================

current_design veecap_ctrl

set period       10.0
set input_delay   2.0
set core_budget   1.5

create_clock -name ce -period $period [get_ports ce]
set_clock_uncertainty 0.1 [get_clocks ce]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

set_input_delay $input_delay -clock ce [get_ports {csb web mode oeb done addr[*] din[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]

# ------------------------------------------------------------------------------
#  Outputs into the analog core
# ------------------------------------------------------------------------------

# The analog core takes its nets within core_budget of CE, and START within
# the delay cell's allowance more
set_load 0.01 [all_outputs]
set_output_delay -max [expr {$period - $core_budget}] -clock ce [get_ports {we mode_r row_addr[*] col_addr[*] write_data[*]}]
set_output_delay -max [expr {$period - $core_budget - 1.0}] -clock ce [get_ports start]
set_output_delay -min 0 -clock ce [get_ports {start we mode_r row_addr[*] col_addr[*] write_data[*]}]

# OE follows the OEB pin through one gate
set_output_delay -max [expr {$period - $input_delay - $core_budget}] -clock ce [get_ports oe]
set_output_delay -min 0 -clock ce [get_ports oe]
