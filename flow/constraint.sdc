# ==============================================================================
#  constraint.sdc   timing of the access control
# ==============================================================================

current_design veecap_ctrl

set period       10.0
set input_delay   2.0
set core_budget   1.0
set start_budget  1.3
set done_early    1.5
set done_late     6.1

create_clock -name ce -period $period [get_ports ce]
set_clock_uncertainty 0.1 [get_clocks ce]

# 5% on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

set_input_delay $input_delay -clock ce [get_ports {csb web mode oeb addr[*] din[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]

# ------------------------------------------------------------------------------
#  DONE from the timing block
# ------------------------------------------------------------------------------

# DONE's rise clocks acknowledge. Its waveform sits at the earliest rise after
# CE and its late source latency adds the spread to the latest rise, so that
# request settles before the earliest DONE and acknowledge before the next CE.
# The access bench in fast mode measured DONE rising 1.58 ns after CE at
# ff_cold (a read) and 6.08 ns at ss_hot (a write), control in transistors.
create_clock -name done -period $period -waveform [list $done_early [expr {$done_early + 1.0}]] [get_ports done]
set_clock_latency -source -early 0 [get_clocks done]
set_clock_latency -source -late  [expr {$done_late - $done_early}] [get_clocks done]
set_clock_uncertainty 0.1 [get_clocks done]

# While DONE is high, START is held low by its last gate, so whatever DONE and
# acknowledge do to START lands in that window. A held access starts at DONE's
# fall, after the cycle that the CE clock times.
set_false_path -from [get_ports done]   -to [get_ports start]
set_false_path -from [get_clocks done]  -to [get_ports start]

# ------------------------------------------------------------------------------
#  Outputs into the analog core
# ------------------------------------------------------------------------------

# The registers drive the core's nets within core_budget of CE, so that they
# settle before START's earliest arrival at both corners. START must rise
# within start_budget of CE at the slow corner, and the access bench checks
# the access budget's 1.2 ns from the CE pin at ss_hot.
# The registers and START's buffer drive the core's inputs straight over the
# wires of the top level, up to 24 fF, so each port is loaded with 30 fF
set_load 0.03 [all_outputs]
set_output_delay -max [expr {$period - $core_budget}] -clock ce [get_ports {we mode_r row_addr[*] col_addr[*] write_data[*]}]
set_output_delay -max [expr {$period - $start_budget - 0.1}] -clock ce [get_ports start]
set_output_delay -min 0 -clock ce [get_ports {start we mode_r row_addr[*] col_addr[*] write_data[*]}]

# OE follows the OEB pin through one gate
set_output_delay -max [expr {$period - $input_delay - $core_budget}] -clock ce [get_ports oe]
set_output_delay -min 0 -clock ce [get_ports oe]
