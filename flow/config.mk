# ORFS design configuration of trim_reg on sky130hd (run by flow/run.sh)
TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/trim_reg.sv
export SDC_FILE = $(TRIM_FLOW_DIR)/trim_reg.sdc
export TRIM_SDC = $(SDC_FILE)

# Floorplan: 13 pins and about 20 cells; the core spans two met4 straps of the stock grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.4

# Slow and fast corners in every repair, as the sign-off times them
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Port budgets follow the built tree: repair after CTS in our own step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
