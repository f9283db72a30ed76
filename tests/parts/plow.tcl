# plow.tcl -- the low pFET row of a cell with low-Vt pFETs (anvil::plow),
# which no released cell uses, on the test family tests/cases/lvtpinv.tcl
# (sourced by tests/run.tcl):
#   plow/build        lvtpinv_1 (pfet_01v8_lvt W 0.65, L 0.35) builds
#   plow/drc-magic    Magic drc(full) 0 between taps and in the rows of kit
#                     HVT cells over and under it (checks/drc_magic.tcl)
#   plow/drc-klayout  the kit deck 0 and lvtn.9 (checks/lvtn.drc) 0 there
#   plow/too-wide     lvtpinv_2 (a 1.0 um low-Vt pFET) is refused, naming
#                     the device and the widest finger

set pl_case [file join $root tests cases lvtpinv.tcl]
set pl_build [file join $root checks case_build.tcl]
add "plow/build" [concat $magic [list $pl_build]] \
    {apply {{rc text} {
        set ok [expr {$rc == 0 && [regexp {BUILT (\S+)} $text -> c]}]
        return [list $ok [expr {$ok ? "built $c (pfet_01v8_lvt W 0.65 L 0.35)" : "did not build: [lindex [lsearch -all -inline [split $text \n] CASE*] end]"}]]
    }}} [dict create ANVIL_CASE $pl_case ANVIL_CELL lvtpinv_1]
add "plow/too-wide" [concat $magic [list $pl_build]] \
    {apply {{rc text} {
        set line [lindex [lsearch -all -inline [split $text \n] CASE*] end]
        set ok [expr {$rc != 0 && [regexp {pFET i\S* W=1.0 um is wider than 0.675 um} $line]}]
        return [list $ok "a 1.0 um low-Vt pFET: [expr {$ok ? "refused" : "NOT refused"}] -- [string range $line 0 140]"]
    }}} [dict create ANVIL_CASE $pl_case ANVIL_CELL lvtpinv_2]
run_all
set pl_out [file join $root build drc plow]
file mkdir $pl_out
add "plow/drc-magic" [concat $magic [list [file join $root checks drc_magic.tcl]]] \
    {apply {{rc text} {
        set ok 1; set msg {}
        foreach l {taps abut} {
            if {![regexp "DRC ${l}__lvtpinv_1 (\\d+)" $text -> n]} { return [list 0 "no result for ${l}__lvtpinv_1 (rc $rc)"] }
            if {$n} { set ok 0 }
            lappend msg "${l}__lvtpinv_1 $n"
        }
        return [list $ok "Magic drc(full): [join $msg {, }] errors"]
    }}} [dict create ANVIL_CELLS lvtpinv_1 ANVIL_OUT $pl_out]
run_all
foreach l {taps abut} {
    set g [file join $pl_out ${l}__lvtpinv_1.gds]
    set r1 [file join $pl_out ${l}__lvtpinv_1.lyrdb]
    set r2 [file join $pl_out ${l}__lvtpinv_1.lvtn.lyrdb]
    file delete $r1 $r2
    add "plow/drc-klayout/$l" [list klayout -b -r $deck -rd input=$g -rd top_cell=${l}__lvtpinv_1 -rd report=$r1 \
        -rd feol=1 -rd beol=1 -rd offgrid=1] [list klayout_count $r1 zero]
    add "plow/drc-lvtn/$l" [list klayout -b -r $lvtndeck -rd input=$g -rd top_cell=${l}__lvtpinv_1 -rd report=$r2] \
        [list lvtn_count $r2 zero]
}
run_all
