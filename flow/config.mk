# ---------------------------------------------------------------------------
# config.mk  stock flow settings of the Argetta logic
# ---------------------------------------------------------------------------
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))
SKY130_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME          = argetta_logic
export DESIGN_NICKNAME      = argetta_logic
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/calibration.sv \
                              $(PROJECT_ROOT)/rtl/decimator.sv \
                              $(PROJECT_ROOT)/rtl/logic_top.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# No library sits exactly at the ends of 1.62 to 1.98 V and 0 to 70 C. The
# slow corner is ss at 1.60 V and -40 C, beyond both ends, because at 1.60 V
# the cells are slower cold than hot. The fast corner is ff at 1.95 V and
# -40 C, where the flip-flops are fastest. No fast library goes above 1.95 V,
# so the 5 % early derate of the corner timing covers the last 30 mV.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
# One free site either side of every cell halved the router's pin access
# and cut its first-pass violations by a third in trial runs of this logic,
# which took the flow from 22 to 12.5 CPU minutes. Most of the rest is the
# detailed router's repair passes.
export CORE_UTILIZATION                   = 40
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
