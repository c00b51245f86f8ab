# tacet_ctrl through the stock ORFS flow on sky130hd
# make -C $FLOW_HOME DESIGN_CONFIG=<this file, absolute> WORK_HOME=<work folder>

TACET_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TACET_ROOT := $(patsubst %/,%,$(dir $(TACET_FLOW)))

export DESIGN_NAME = tacet_ctrl
export DESIGN_NICKNAME = tacet_ctrl
export PLATFORM = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TACET_ROOT)/rtl/tacet_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(TACET_ROOT)/rtl
export SDC_FILE = $(TACET_FLOW)/constraint.sdc

# Timing corners
# The slow view is the kit's closest to ss_cold (1.62 V, -40 C). The fast view is the
# fastest the kit gives, faster than ff_hot, so hold is repaired against the worst case.
TACET_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TACET_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TACET_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
$(foreach lib,$(SLOW_LIB_FILES) $(FAST_LIB_FILES),$(if $(wildcard $(lib)),,$(error $(lib) is missing: is PDK_ROOT set?)))

export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core grew from 80 to 90 um a side with PERIOD's counter and register. At 80 um the
# cells filled 94 % of it after clock tree synthesis and detailed routing took 30 minutes.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.6

export NUM_CORES ?= 2
