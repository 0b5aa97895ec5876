# ==============================================================================
#  config.mk   OpenROAD flow settings of the access control
# ==============================================================================

export DESIGN_NAME     = veecap_ctrl
export DESIGN_NICKNAME = veecap_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/veecap_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export PRE_FLOORPLAN_TCL  = $(PROJECT_ROOT)/flow/preserve.tcl

# No port is buffered. The registers and START's own buffer drive the core,
# and each input already has the macro's pin buffer, so a second buffer on
# every pin only added its own energy.
export DONT_BUFFER_PORTS  = 1

# Both corners are repaired, so hold holds at the fast one too
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# CE reaches its two flops, a latch and three clock gates through one
# sg13g2_buf_4 of the design's own, so clock tree synthesis finds a single
# sink on CE and leaves it: its own tree put two buffers on every path from
# CE, and with insertion delay it delayed the flops by four to match the
# clock gates, which it takes for macros. DONE gets no tree either: it
# clocks one flop and gates START, and a tree of six buffers on it cost
# about 0.13 pJ a read and delayed acknowledge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 100 -clk_nets ce -dont_use_dummy_load \
                  -buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2 -no_insertion_delay

# The kit's power ring wants a core of 100 um, 20 um inside the die
export DIE_AREA         = 0 0 140 140
export CORE_AREA        = 20 20 120 120
export PLACE_DENSITY    = 0.65
export USE_FILL         = 1
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED          = 1
