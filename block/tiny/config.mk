# ORFS configuration of the small routed check (make route-tiny).
# ANVIL_ROOT is the project folder; the anvil views come from build/.
export DESIGN_NAME = anvil_tiny
export DESIGN_NICKNAME = anvil_tiny
export PLATFORM = sky130hd

export VERILOG_FILES = $(ANVIL_ROOT)/block/tiny/tiny.v
export SDC_FILE = $(ANVIL_ROOT)/block/tiny/constraint.sdc

export ADDITIONAL_LEFS = $(wildcard $(ANVIL_ROOT)/build/lef/anvil_sc_hd__*.lef)
export ADDITIONAL_LIBS = $(ANVIL_ROOT)/build/lib/anvil_sc_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(ANVIL_ROOT)/build/gds/anvil_sc_hd__*.gds)

# a 40 um die failed power grid generation (PDN-0185); 100 um works
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.40
export SYNTH_HIERARCHICAL = 0
# keepers drive nothing: keep them through floorplan's dead-logic removal
export PRE_FLOORPLAN_TCL = $(ANVIL_ROOT)/block/keep.tcl
