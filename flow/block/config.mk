export DESIGN_NAME = shwind_block
export DESIGN_NICKNAME = shwind_block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_DIR := $(abspath $(BLOCK_DIR)/../..)

# SHWIND CELLS
COMBINATIONAL_CELLS = cmos_nor2_x1 cmos_nor2_x4 cmos_mux2_x2 cmos_tinv_x1 cmos_tinv_x2 cmos_tbuf_x4
SEQUENTIAL_CELLS = cmos_srlatch_x1 cmos_wmlead_x1 cmos_wmunit_x1
ROW_CELLS = $(COMBINATIONAL_CELLS) $(SEQUENTIAL_CELLS)

export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(REPO_DIR)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(REPO_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(REPO_DIR)/lib/shwind_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(REPO_DIR)/lib/shwind_slow_1p08V_125C.lib

# The netlist is mapped already, so synthesis is skipped: Yosys refuses the tri-state buses in
# check -assert as conflicting drivers.
export VERILOG_FILES = $(BLOCK_DIR)/shwind_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/shwind_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep_cells.tcl

# Timing through the preset and clear arcs of the sequential cells, at every stage
export PLATFORM_TCL = $(BLOCK_DIR)/timing.tcl

# FLOORPLAN
export CORE_UTILIZATION = 30

# ROUTE
export OR_SEED = 1
