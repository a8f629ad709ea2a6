# sakgm SAR flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_RTL ?= $(FLOW_DIR)/../rtl/sakgm_sar.sv

export DESIGN_NAME = sakgm_sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SAR_RTL)
export SDC_FILE = $(FLOW_DIR)/sakgm_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Corners and repair
# Read the kit's Liberty, revision 0.1.4, in place of the platform's copies of 0.1.3. For the
# cells that the SAR uses, 0.1.4 moves delays and slews by under 0.7% and timing checks by under
# 3 ps, and renames some footprints.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps, whose Metal1 reaches into the cell where wires are already routed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
