# ==============================================================================
#  preserve.tcl   keeps the clock root and START's buffers as they are
# ==============================================================================

# The resizer would remove START's delay buffer and size its port buffer up,
# which puts START ahead of the address that it enables
set_dont_touch [get_cells {clock_root start_delay start_buffer}]
