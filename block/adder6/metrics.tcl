# metrics.tcl -- OpenROAD on the finished block: area, timing at tt and ss,
# power at tt, wire length; and the netlist with power pins for LVS.
# Environment: ANVIL_RESULTS (ORFS results dir), ANVIL_LIBS_TT, ANVIL_LIBS_SS
# (Liberty files of each corner, kit first), ANVIL_ACTIVITY, ANVIL_OUT (dir).
# Prints lines "METRIC name value" for checks/block.tcl.
set res $::env(ANVIL_RESULTS)
set out $::env(ANVIL_OUT)
define_corners tt ss
foreach f $::env(ANVIL_LIBS_TT) { read_liberty -corner tt $f }
foreach f $::env(ANVIL_LIBS_SS) { read_liberty -corner ss $f }
read_db $res/6_final.odb
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
set_propagated_clock [all_clocks]

# the netlist with power pins and every instance, for LVS
set ::anvil_pwr_sourced 1
source [file join $::env(ANVIL_ROOT) checks pwrnet.tcl]
anvil_pwr_netlist $out/final_pwr.v

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set cw [expr {double([$core dx]) / $dbu}]
set ch [expr {double([$core dy]) / $dbu}]
puts [format "METRIC core_area %.1f" [expr {$cw * $ch}]]
puts [format "METRIC core_size %.2fx%.2f" $cw $ch]
# cell area: every instance with a logic function (no taps, fill, decap)
set area 0.0; set ncell 0; set nanvil 0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set name [$m getName]
    if {[regexp {__(tap|fill|decap)} $name]} continue
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    incr ncell
    if {[string match anvil_sc_hd__* $name]} { incr nanvil }
}
puts [format "METRIC cell_area %.1f" $area]
puts "METRIC cells $ncell"
puts "METRIC anvil_cells $nanvil"

foreach corner {tt ss} {
    set path [lindex [find_timing_paths -corner $corner -path_delay max -group_path_count 1] 0]
    set slack [get_property $path slack]
    set arr [get_property [lindex [get_property $path points] end] arrival]
    set sp [get_full_name [get_property $path startpoint]]
    set ep [get_full_name [get_property $path endpoint]]
    puts [format "METRIC wns_%s %.3f" $corner $slack]
    puts [format "METRIC arrival_%s %.3f" $corner $arr]
    puts "METRIC path_$corner $sp->$ep"
    # the worst register-to-register path (the adder tree itself)
    set path [lindex [find_timing_paths -corner $corner -path_delay max -group_path_count 1 \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
    set pts [get_property $path points]
    set t0 [get_property [lindex $pts 0] arrival]
    set t1 [get_property [lindex $pts end] arrival]
    # delay from the launching clock pin (clock tree excluded) to the D pin
    puts [format "METRIC r2r_%s %.3f" $corner [expr {$t1 - $t0}]]
    puts [format "METRIC r2r_slack_%s %.3f" $corner [get_property $path slack]]
    puts "METRIC r2r_path_$corner [get_full_name [get_property $path startpoint]]->[get_full_name [get_property $path endpoint]]"
    report_checks -corner $corner -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] \
        -fields {slew cap input_pins} -digits 3 > $out/path_$corner.rpt
}

set_power_activity -input -activity $::env(ANVIL_ACTIVITY)
report_power -corner tt > $out/power_tt.rpt
foreach line [split [read [set fh [open $out/power_tt.rpt]]] \n] {
    if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> pi ps pl pt]} {
        puts "METRIC power_tt $pt"
        puts "METRIC power_tt_parts $pi/$ps/$pl"
    }
}
close $fh
