flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tobex_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(project_dir)/rtl/tobex_cal.sv
export SDC_FILE = $(flow_dir)/tobex_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# clock tree
# Small clock buffers only. At 32.768 kHz their slew costs nothing, and the default
# clkbuf_16 tree took nearly twice the clock group's power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# repair
export HOLD_SLACK_MARGIN = 0.1

# per-corner slack for the figures
export POST_FINAL_REPORT_TCL = $(flow_dir)/corners.tcl
