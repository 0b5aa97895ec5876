# ==============================================================================
#  preserve.tcl   keeps START's buffer at its own size
# ==============================================================================

# The resizer would take START's buffer to sg13g2_buf_8, which puts START
# further ahead of the address that it enables
set_dont_touch [get_cells start_buffer]
