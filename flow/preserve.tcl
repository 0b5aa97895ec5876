# ==============================================================================
#  preserve.tcl   keeps the clock root and START's buffer as they are
# ==============================================================================

# The resizer would size START's port buffer up, which puts START ahead of
# the address that it enables
set_dont_touch [get_cells {clock_root start_buffer}]
