# incilock_clkdiv on sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
sky130hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = incilock_clkdiv
export PLATFORM = sky130hd
export VERILOG_FILES = $(flow_dir)/../rtl/incilock_clkdiv.sv
export SDC_FILE = $(flow_dir)/constraint.sdc

# Library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Keep the core over 28 um on a side, so that the platform's grid places a met4 and a met5
# strap of both supplies in it.
export DIE_AREA = 0 0 46 46
export CORE_AREA = 5.52 5.44 40.48 40.8
export PLACE_DENSITY = 0.6
