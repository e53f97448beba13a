# Controller on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = sky130hd

# Take the RTL files, in package order, from the logic bench's own list.
RTL_FILES := $(shell cd $(PROJECT_DIR) && python3 -c \
	'from daplaneclock.benches.logic import RTL; print(" ".join(RTL))')
ifeq ($(strip $(RTL_FILES)),)
  $(error the RTL list could not be read from daplaneclock/benches/logic.py)
endif
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,$(RTL_FILES))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/controller.sdc
export CONTROLLER_SDC = $(FLOW_DIR)/controller.sdc

# The SDC is in ns, and ABC takes ps. Give ABC the fdiv period, since left
# to itself the flow would hand it the first period of the SDC as ps.
export ABC_CLOCK_PERIOD_IN_PS = 14880

# The kit has no sky130hd view at 1.71 V and 110 C. The slow corner takes its
# ss view at 1.60 V and 100 C, below the 1.71 V supply, and the fast corner
# its ff view at 1.95 V and -40 C, above 1.89 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair timing after the tree only once the SDC has been read again, so
# that the port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2: pad it at every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# fixed seeds, one thread
export OR_SEED = 1
export NUM_CORES = 1

# each corner's worst slack in the final metrics
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
