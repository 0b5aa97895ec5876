# ==============================================================================
#  keep.tcl   protects the START delay cell from buffer removal
# ==============================================================================

set_dont_touch [get_cells start_delay]
