# ORFS configuration of the six-operand adder tree (make block).
# checks/block.tcl sets ANVIL_ROOT, ANVIL_BLOCK_NETLIST (the netlist of one
# variant, written to build/block/<variant>/) and ANVIL_BLOCK_VARIANT:
#   anvil   our cells (the design of record), with our LEF, Liberty and GDS
#   standin development only: hardened cells replaced by their plain twins
#   kit     the same tree from kit cells only (reference), no anvil views
export DESIGN_NAME = anvil_adder6
export DESIGN_NICKNAME = anvil_adder6
export PLATFORM = sky130hd

export VERILOG_FILES = $(ANVIL_BLOCK_NETLIST)
export SDC_FILE = $(ANVIL_ROOT)/block/adder6/constraint.sdc

ifneq ($(ANVIL_BLOCK_VARIANT),kit)
export ADDITIONAL_LEFS = $(ANVIL_BLOCK_LEFS)
export ADDITIONAL_LIBS = $(ANVIL_BLOCK_LIB)
export ADDITIONAL_GDS = $(ANVIL_BLOCK_GDS)
endif

# core sized from the cell area: both variants at the same utilization
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
export SYNTH_HIERARCHICAL = 0
# keepers drive nothing: keep them through floorplan's dead-logic removal
export PRE_FLOORPLAN_TCL = $(ANVIL_ROOT)/block/keep.tcl
# the detailed router takes the access points global routing's pin_access
# stored in 5_1_grt.odb instead of computing them again (-no_pin_access):
# pin access is most of the router's time on this block (about 140 of 200 s
# per flow); the rest are ORFS's own arguments (scripts/detail_route.tcl)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -drc_report_iter_step 5
