# ----------------------------------------------------------------------
# config.mk    Stock OpenROAD flow settings for vref_logic
# ----------------------------------------------------------------------

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------
export DESIGN_NAME     = vref_logic
export DESIGN_NICKNAME = vref_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vref_testctl.sv \
                       $(PROJECT_ROOT)/rtl/vref_trimdec.sv \
                       $(PROJECT_ROOT)/rtl/vref_logic.sv
export SDC_FILE      = $(FLOW_DIR)/vref_logic.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# Repair sees both ends of the supply and temperature range, not the
# platform's typical Liberty alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The routed timing adds a 5 % derate that the flow does not see, which
# takes about 35 ps from the shortest register paths at the fast corner.
export HOLD_SLACK_MARGIN = 0.2

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# About 170 cells after repair fill under half of a 60 um core. The 80 um
# die leaves room for 47 pins and two of the platform's met4 and met5
# straps each way.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# Magic's full rules find licon.8a inside clkdlybuf4s15_1, the hold
# fixer's favourite delay cell, so the clkdlybuf4s family is left out.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
                        sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
                        sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
                        sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# Pins stand where vref_top wires them, over the core's ports
export IO_CONSTRAINTS = $(FLOW_DIR)/vref_logic_io.tcl

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
export OR_SEED   = 17
export NUM_CORES = 1
