# badinput.tcl -- bad input is refused (issue C), sourced by tests/run.tcl.
# Each call names something that does not exist (a family, a drive, a node,
# a corner, a cell, the kit: the made-up names nosuch, nonode, nokit); it
# must stop with exit status non-zero and a line that names the bad input
# and what is allowed, and leave no new or changed file in build/ or cells/
# (the folders of the jobs that run beside it excepted: build/route,
# build/block, build/test, build/klayout-home, build/state; and the logs
# .ci/run writes while make test runs, build/ci.log and build/setup.log).  The calls
# run one at a time, each between two listings of the tree.
#   badinput/build-family   anvil::build nosuch
#   badinput/build-drive    anvil::build fa -drive 7
#   badinput/build-ccp      anvil::build fah -drive 1 -ccp {nonode}
#   badinput/lib-corner     make lib CORNER=nokit
#   badinput/qcrit-cell     make qcrit CELL=nosuch
#   badinput/pdk-make       make lib PDK_ROOT=<a folder without the kit>
#   badinput/pdk-tcl        tclsh char/char.tcl fa_1 tt, PDK_ROOT as above

set bi_nokit [file join $root build test badinput nokit]
file mkdir $bi_nokit
set bi_skip [lmap d {build/route build/block build/test build/klayout-home build/state build/ci.log build/setup.log} {file join $root $d}]

proc bi_tree {} {
    # every file of build/ and cells/ (but the skipped folders) with its
    # size and modification time
    global root bi_skip
    set out {}
    set todo [list [file join $root build] [file join $root cells]]
    while {[llength $todo]} {
        set d [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach f [glob -nocomplain -directory $d * .*] {
            set t [file tail $f]
            if {$t eq "." || $t eq ".." || $f in $bi_skip} continue
            if {[file isdirectory $f]} {
                if {$f ni $bi_skip} { lappend todo $f }
                continue
            }
            file stat $f st
            dict set out $f [list $st(size) $st(mtime)]
        }
    }
    return $out
}

proc bi_check {want before rc text} {
    # refused (non-zero), one line naming the input (regexp $want), nothing
    # new or changed in the tree
    set after [bi_tree]
    set changed {}
    dict for {f v} $after {
        if {![dict exists $before $f] || [dict get $before $f] ne $v} { lappend changed [file tail $f] }
    }
    set lines [lsearch -all -inline -regexp [split $text \n] $want]
    set ok [expr {$rc != 0 && [llength $lines] == 1 && ![llength $changed]}]
    set why [expr {[llength $lines] ? [string trim [lindex $lines 0]] : "no line matching /$want/: [lindex [split [string trim $text] \n] end]"}]
    if {[llength $lines] > 1} { append why " ([llength $lines] such lines)" }
    if {[llength $changed]} { append why "; wrote [join [lrange $changed 0 4] {, }]" }
    return [list $ok "exit $rc: $why"]
}

proc bi_run {name cmd want {env {}}} {
    # one call alone: the tree listed before it, checked after
    global only
    if {![wanted $name]} return
    run_all
    add $name $cmd [list bi_check $want [bi_tree]] $env
    run_all
}

set bi_magic [concat $magic [list [file join $root tests cases badinput.tcl]]]
bi_run badinput/build-family $bi_magic {^BADINPUT anvil: unknown cell family 'nosuch' \(known: .*fa.*\)} \
    [dict create ANVIL_EVAL {anvil::build nosuch}]
bi_run badinput/build-drive $bi_magic {^BADINPUT anvil: family fa has no drive '7' \(drives: .*\)} \
    [dict create ANVIL_EVAL {anvil::build fa -drive 7}]
bi_run badinput/build-ccp $bi_magic {^BADINPUT anvil: \S+fah_1: -ccp node 'nonode' is not a node of the cell \(nodes: .*cob.*\)} \
    [dict create ANVIL_EVAL {anvil::build fah -drive 1 -ccp {nonode}}]
bi_run badinput/lib-corner [list make -s -C $root lib CORNER=nokit] {unknown CORNER 'nokit' \(tt, ss, ff\)}
bi_run badinput/qcrit-cell [list make -s -C $root qcrit CELL=nosuch] {unknown cell 'nosuch' \(.*fah_1.*\)}
bi_run badinput/pdk-make [list make -s -C $root lib CORNER=tt PDK_ROOT=$bi_nokit] "PDK_ROOT=$bi_nokit: no sky130A kit"
bi_run badinput/pdk-tcl [list tclsh [file join $root char char.tcl] fa_1 tt] "PDK_ROOT=$bi_nokit: no sky130A kit" \
    [dict create PDK_ROOT $bi_nokit]
