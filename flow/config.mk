# ORFS design configuration of the calibration logic
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
sky130hd_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = balf_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(flow_dir)/../rtl/balf_cal.sv
export SDC_FILE = $(flow_dir)/balf_cal.sdc

# Timing corners
# No Liberty file sits on 1.62 V or 1.98 V, so we take ss at 1.60 V and ff at 1.95 V, the
# highest supply characterised. The 30 mV short of 1.98 V is worth about 2.5% of delay,
# inside the SDC's 5% early derate. At these supplies most ss cells are slower at -40 C
# than at 100 C, and the ff flops and buffers faster, so both files are the -40 C ones.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(sky130hd_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl
