export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(CTRL_ROOT)/flow/ctrl/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# CORNERS
# There is no sky130_fd_sc_hd library at 1.98 V, so the fast corner takes
# the nearest one, at 1.95 V.
export SKY130_HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair after the tree is left to post_cts.tcl, which reads the SDC again
# once the clock is propagated.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_ROOT)/flow/ctrl/post_cts.tcl
export CTRL_SDC     = $(SDC_FILE)
