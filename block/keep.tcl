# keep.tcl -- ORFS PRE_FLOORPLAN_TCL hook: anvil cells that drive nothing
# (ccp_1, a keeper hung on a net) must survive eliminate_dead_logic.
foreach inst [get_cells *] {
    if {[string match anvil_sc_hd__ccp_* [get_property $inst ref_name]]} {
        set_dont_touch $inst
    }
}
