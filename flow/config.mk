# ---------------------------------------------------------------------------
# config.mk  stock flow settings of the calibration logic
# ---------------------------------------------------------------------------
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT    := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))
SKY130_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = calibration
export DESIGN_NICKNAME    = calibration
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/calibration.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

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
# Floorplan
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
