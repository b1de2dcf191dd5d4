# dsm_logic through the stock OpenROAD flow on sky130hd

export DESIGN_NAME = dsm_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(NESTLE_ROOT)/rtl/dsm_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NESTLE_ROOT)/flow/dsm_logic.sdc

# slow and fast Liberty corners, which bracket our supply range
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is sized for the power straps and the 13 pins, not for the 20-odd cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.4

# The smallest buffer that buffer_ports would pick is a delay cell.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export NUM_CORES = 2
