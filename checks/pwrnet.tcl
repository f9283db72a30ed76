# pwrnet.tcl -- OpenROAD: the routed netlist with power pins, for LVS.
#   ANVIL_RESULTS=<ORFS results dir> ANVIL_OUT=<dir> openroad -exit -no_init checks/pwrnet.tcl
# writes $ANVIL_OUT/final_pwr.v from 6_final.odb.  block/adder6/metrics.tcl
# sources it for anvil_pwr_netlist.

proc anvil_pwr_netlist {file} {
    # The ccp_1 keeper is dont_touch (block/keep.tcl, so that floorplan keeps
    # a cell that drives nothing), and global_connect skips dont_touch
    # instances: its supply pins sit on the rails by abutment in the layout
    # but are unconnected in the database.  Connect them the way the flow
    # connects every other cell.
    foreach inst [get_cells *] {
        if {[string match anvil_sc_hd__ccp_* [get_property $inst ref_name]]} { unset_dont_touch $inst }
    }
    global_connect
    write_verilog -include_pwr_gnd $file.tmp
    file rename -force $file.tmp $file
}

if {[info exists ::env(ANVIL_RESULTS)] && ![info exists ::anvil_pwr_sourced]} {
    read_db $::env(ANVIL_RESULTS)/6_final.odb
    file mkdir $::env(ANVIL_OUT)
    anvil_pwr_netlist $::env(ANVIL_OUT)/final_pwr.v
    puts "PWRNET $::env(ANVIL_OUT)/final_pwr.v"
}
