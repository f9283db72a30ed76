# lefview.tcl -- the LEF abstracts against their layouts, sourced by
# tests/run.tcl.
#
#   lefview/<cell>        committed LEF (cells/<family>/) byte-equal to the
#                         one built from source (build/lef/), and
#                         checks/lefview.py passes it against build/gds: the
#                         layout's nets traced from the GDS alone (li1 - mcon -
#                         met1, pin texts), every drawn shape in its pin's PORT
#                         or OBS, every PORT shape on its own net's drawn
#                         shapes, every OBS shape on drawn shapes, the same
#                         pins, the layout's mcon cuts and the LEF's mcon RECTs
#                         one to one; exact, in nm
#   lefview/plant-*       damaged copies of fa_1's built LEF (char/plantlef.tcl,
#                         in build/lefview/plant/) that must fail for the
#                         planted reason, at the planted coordinates (read
#                         from the plant's own output), and just-inside twins
#                         that must pass:
#                           cut-drop     one mcon RECT of pin A removed (fail)
#                           cut-obs      that cut moved into OBS (pass)
#                           obs-grow     an OBS met1 RECT 5 nm past the drawn
#                                        met1 (fail)
#                           obs-drop     that RECT removed (fail)
#                           obs-split    that RECT as two RECTs of the same
#                                        area (pass)
#                           pin-grow     a PORT li1 RECT of pin A 5 nm off
#                                        its shape (fail)
#                           pin-drop     that RECT removed (fail)
#                           pin-split    that RECT as two RECTs (pass)
#                           pin-onto     that RECT replaced by one on the
#                                        next pin's li1 (fail, naming it)
#                           pin-missing  PIN SUM removed (fail; the intact
#                                        LEF is lefview/fa_1)
#   lefview/args-*        a cell the files do not hold and a missing GDS:
#                         exit 2 with the name in the message
#   lefview/report        reports/lefview.md regenerated into build/ equals
#                         the committed one (checks/lefreport.tcl)

set lvdir [file join $root build lefview]
set lvplant [file join $lvdir plant]
file mkdir $lvplant
set lvpy [file join $root checks lefview.py]

proc lv_line {kind text} {
    # the last "LEFVIEW <cell> <kind>: ..." line of an output
    return [lindex [lsearch -all -inline -regexp [split $text \n] "^LEFVIEW \\S+ $kind:"] end]
}

proc lv_committed {cell rc text} {
    global root
    set c [chk::full $cell]
    set built [file join $root build lef $c.lef]
    set kept [file join $root cells [chk::family $c] $c.lef]
    if {![file exists $kept]} { return [list 0 "no committed LEF cells/[chk::family $c]/$c.lef (make lefs)"] }
    if {[chk::readfile $built] ne [chk::readfile $kept]} {
        return [list 0 "cells/[chk::family $c]/$c.lef differs from build/lef/$c.lef (make lefs)"]
    }
    set line [lv_line (PASS|FAIL|ERROR) $text]
    if {$line eq ""} { return [list 0 "lefview.py printed no verdict (rc $rc)"] }
    return [list [expr {$rc == 0 && [string match "* PASS:*" $line]}] "committed LEF = built; $line"]
}

foreach cell $cells {
    set c [chk::full $cell]
    add "lefview/$cell" [list klayout -b -r $lvpy -rd gds=[file join $root build gds $c.gds] \
        -rd lef=[file join $root cells [chk::family $c] $c.lef] -rd cell=$c] [list lv_committed $cell]
}

# --- planted damage on fa_1 ---------------------------------------------------------

set lvcell anvil_sc_hd__fa_1
proc lv_plant {name mode margs check} {
    # plant into build/lefview/plant/<name>.lef, then lefview.py on it
    global root lvplant lvpy lvcell
    set src [file join $root build lef $lvcell.lef]
    set dst [file join $lvplant $name.lef]
    file delete $dst
    add "lefview/plant-$name" [list sh -c "tclsh [file join $root char plantlef.tcl] $mode $src $dst $margs && \
        klayout -b -r $lvpy -rd gds=[file join $root build gds $lvcell.gds] -rd lef=$dst -rd cell=$lvcell"] $check
}

proc lv_plant_line {rc text} {
    set p [lindex [lsearch -all -inline -regexp [split $text \n] {^PLANT }] end]
    return $p
}

proc lv_must_pass {rc text} {
    # a just-inside twin: planted, and lefview.py passes it
    set p [lv_plant_line $rc $text]
    if {$p eq ""} { return [list 0 "nothing planted (rc $rc): [lindex [split [string trim $text] \n] end]"] }
    set line [lv_line PASS $text]
    set ok [expr {$rc == 0 && $line ne ""}]
    regsub {^PLANT \S+: (.*) -> .*$} $p {\1} what
    return [list $ok "$what: [expr {$ok ? "passes" : "REFUSED -- [lv_line (FAIL|ERROR) $text]"}]"]
}

proc lv_must_fail {want rc text} {
    # damage: lefview.py must exit 1 with a FAIL line holding every string
    # of want, each built from the PLANT line's own coordinates ({1} {2}...
    # are the parenthesized groups of the regexp in want's first element)
    set p [lv_plant_line $rc $text]
    if {$p eq ""} { return [list 0 "nothing planted (rc $rc): [lindex [split [string trim $text] \n] end]"] }
    set re [lindex $want 0]
    set groups [lrange [regexp -inline -- $re $p] 1 end]
    if {![llength $groups]} { return [list 0 "plant line not understood: $p"] }
    set line [lv_line FAIL $text]
    set ok [expr {$rc == 1 && $line ne ""}]
    foreach s [lrange $want 1 end] {
        set k 0
        foreach g $groups { incr k; set s [string map [list "{$k}" $g] $s] }
        if {[string first $s $line] < 0} { set ok 0 }
    }
    regsub {^PLANT \S+: (.*) -> .*$} $p {\1} what
    if {$ok} { return [list 1 "$what: caught -- [regsub {^LEFVIEW \S+ } $line {}]"] }
    return [list 0 "$what: NOT caught as planted (rc $rc) -- [expr {$line eq "" ? [lv_line (PASS|ERROR) $text] : $line}]"]
}

set C {(-?\d+\.\d+ -?\d+\.\d+ -?\d+\.\d+ -?\d+\.\d+)}
# mcon cuts
lv_plant cut-drop drop-cut A [list lv_must_fail [list "mcon RECT $C of PIN (\\S+) removed" \
    "layout mcon cut {1} of net {2} has no LEF mcon RECT"]]
lv_plant cut-obs cut-to-obs A lv_must_pass
# OBS met1
lv_plant obs-grow grow {OBS met1 5} [list lv_must_fail [list "met1 RECT $C of OBS grown 5 nm \\S+ to $C, strip $C" \
    "OBS met1 RECT {2} reaches beyond the drawn met1" "at {3}"]]
lv_plant obs-drop drop {OBS met1} [list lv_must_fail [list "met1 RECT $C of OBS removed" \
    "drawn met1 of an internal net at {1} " "is not in OBS"]]
lv_plant obs-split split {OBS met1} lv_must_pass
# a pin's PORT li1
lv_plant pin-grow grow {A li1 5} [list lv_must_fail [list "li1 RECT $C of PIN (\\S+) grown 5 nm \\S+ to $C, strip $C" \
    "PIN {2} PORT li1 RECT {3} is not on pin {2}'s drawn li1" "at {4} on empty space"]]
lv_plant pin-drop drop {A li1} [list lv_must_fail [list "li1 RECT $C of PIN (\\S+) removed" \
    "drawn li1 of net {2} at {1} " "is in neither pin {2}'s PORT nor OBS"]]
lv_plant pin-split split {A li1} lv_must_pass
# a pin's PORT li1 moved one 5 nm grid step off its shape (the brief's "a LEF
# pin moved off its shape"; zero tolerance: the unchanged LEF is the case
# just inside, lefview/<cell>)
lv_plant pin-move move {A li1 5} [list lv_must_fail [list "li1 RECT $C of PIN (\\S+) moved 5 nm \\S+ to $C" \
    "PIN {2} PORT li1 RECT {3} is not on pin {2}'s drawn li1"]]
lv_plant pin-onto onto {A li1} [list lv_must_fail [list "li1 RECT $C of PIN (\\S+) replaced by PIN (\\S+)'s RECT $C" \
    "PIN {2} PORT li1 RECT {4} is not on pin {2}'s drawn li1" "on net {3}"]]
# the pins
lv_plant pin-missing drop-pin SUM [list lv_must_fail [list {PIN (\S+) removed} \
    "pin {1} of the layout" "has no PIN in the LEF"]]

# --- bad arguments ------------------------------------------------------------------------

proc lv_args {name rc text} {
    set line [lv_line ERROR $text]
    set ok [expr {$rc == 2 && [string first $name $line] >= 0}]
    return [list $ok "exit $rc, [expr {$ok ? "names $name" : "does NOT name $name"}]: [regsub {^LEFVIEW \S+ } $line {}]"]
}
set badcell anvil_sc_hd__nocell_1
add "lefview/args-cell" [list klayout -b -r $lvpy -rd gds=[file join $root build gds $lvcell.gds] \
    -rd lef=[file join $root build lef $lvcell.lef] -rd cell=$badcell] [list lv_args $badcell]
set badgds [file join $lvdir no_such.gds]
file delete $badgds
add "lefview/args-file" [list klayout -b -r $lvpy -rd gds=$badgds \
    -rd lef=[file join $root build lef $lvcell.lef] -rd cell=$lvcell] [list lv_args $badgds]

# --- the report ------------------------------------------------------------------------------

proc lv_report {rc text} {
    global root lvdir
    set new [file join $lvdir lefview.md]
    set kept [file join $root reports lefview.md]
    if {$rc != 0 || ![file exists $new]} {
        return [list 0 "checks/lefreport.tcl failed (rc $rc): [lindex [split [string trim $text] \n] end]"]
    }
    if {![file exists $kept] || [chk::readfile $new] ne [chk::readfile $kept]} {
        return [list 0 "stale report: make lefview-report"]
    }
    return [list 1 "reports/lefview.md equals the one regenerated from build/"]
}
file delete [file join $lvdir lefview.md]
add "lefview/report" [list tclsh [file join $root checks lefreport.tcl] -out [file join $lvdir lefview.md] {*}$cells] lv_report
run_all
