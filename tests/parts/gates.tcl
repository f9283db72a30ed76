# gates.tcl -- every layout and circuit gate one step past its limit and
# just inside it (issue D), sourced by tests/run.tcl.  make gates runs these
# and the tests the table borrows, and writes reports/gates.md; make test
# renders the same table from its own results and fails when the committed
# reports/gates.md differs (gates/report).  The hvtp/lvtn plants of issue A
# (plant-vt/*) stay in tests/run.tcl: they need the test layouts of the DRC
# stage.
#   gate/drc/<rule>       checks/drc_gates.tcl: 22 rules of the kinds the
#                         cells rely on, both decks (and checks/vt.drc)
#   gate/ccp/<limit>      checks/ccp_gate.tcl at tt: SNM, flip time, pulse
#   gate/func/swing       fa_1's bench on a behavioural fa_1 whose outputs
#                         reach 0.89 VDD (must fail) and 0.91 VDD (must pass)
#   gate/func/independent cmp42_1's bench on a behavioural cmp42 whose COUT
#                         moves 0.11 VDD (must fail) / 0.09 VDD (must pass)
#                         while X4 ramps
#   gate/lvs/width        a device 5 nm narrower in fa_1's CDL: 0.42 um
#                         (1.19 %, past netgen's 1 %) must fail with property
#                         errors, 0.86 um (0.58 %) must pass
#   gate/lvs/nets         the gate nets of two devices of fa_1's CDL (cob,
#                         sb) exchanged must fail; the CDL as written passes
#   gate/xor/tolerance    checks/xor_self.py: a near copy within 1 % is a copy
#   gate/pinaccess        checks/pa_gate.tcl: a met1 obstruction that leaves
#                         one via landing on a pin passes checks/pinaccess.tcl
#                         with exactly one access point; 5 nm less leaves none

set gt_dir [file join $root build gates]
file mkdir $gt_dir

proc gt_items {rc text} {
    # one test per "GATE <name> PASS|FAIL: ..." line (gate/<name>)
    set items {}
    foreach l [split $text \n] {
        if {[regexp {^GATE (\S+) (PASS|FAIL): (.*)$} $l -> n r m]} { lappend items [list gate/$n [expr {$r eq "PASS"}] $m] }
    }
    if {![llength $items]} { return [list 0 "no GATE line (rc $rc): [lindex [split [string trim $text] \n] end]"] }
    return [list [expr {$rc == 0}] "" $items]
}
add "gate-drc" [list tclsh [file join $root checks drc_gates.tcl] -out [file join $gt_dir drc]] gt_items
add "gate-ccp" [list tclsh [file join $root checks ccp_gate.tcl] tt] gt_items
add "gate-pinaccess" [list tclsh [file join $root checks pa_gate.tcl] -out [file join $gt_dir pinaccess]] gt_items

# function: two fixture runs in one job, each judged
proc gt_pair {limit past_re rc text} {
    # the text of two FUNC runs: the first must fail for the planted reason
    # (a fault line matching past_re), the second must pass
    set runs [lsearch -all -inline -regexp [split $text \n] {^FUNC }]
    if {[llength $runs] != 2} { return [list 0 "expected two FUNC lines: [string range $text 0 300]"] }
    lassign $runs a b
    set why [lindex [lsearch -all -inline -regexp [split $text \n] $past_re] 0]
    set ok [expr {[string match "* FAIL: *" $a] && $why ne "" && [string match "* PASS: *" $b]}]
    regexp {\[(\S+)\]$} $a -> fa; regexp {\[(\S+)\]$} $b -> fb
    return [list $ok "limit $limit; past: $fa [expr {[string match "* FAIL: *" $a] ? "fails" : "PASSES"}] ([string trim $why]); inside: $fb [expr {[string match "* PASS: *" $b] ? "passes" : "FAILS"}]"]
}
set fc [file join $root tests cases]
add "gate/func/swing" [list sh -c "tclsh [file join $root checks func.tcl] fa_1 tt [file join $fc fa_swing_89.spice]; \
    tclsh [file join $root checks func.tcl] fa_1 tt [file join $fc fa_swing_91.spice]; true"] \
    [list gt_pair "an output within 10 % of its rail (0.9 VDD high)" {^\s+SUM=}]
add "gate/func/independent" [list sh -c "tclsh [file join $root checks func.tcl] cmp42_1 tt [file join $fc cmp42_glitch_11.spice]; \
    tclsh [file join $root checks func.tcl] cmp42_1 tt [file join $fc cmp42_glitch_09.spice]; true"] \
    [list gt_pair "cmp42 COUT within 10 % of its rail while X4 or CIN switches" {^\s+COUT moved}]

# LVS: changed copies of fa_1's CDL
set gt_cdl [file join $root cells fa anvil_sc_hd__fa_1.cdl]
set gt_lay [file join $root build lvs anvil_sc_hd__fa_1.spice]
set gt_pc [file join $root checks plant_cdl.tcl]
set gt_lvs [file join $root checks lvs.tcl]
set gl [file join $gt_dir lvs]
file mkdir $gl
proc gt_lvs {limit past_re rc text} {
    set lines [lsearch -all -inline -regexp [split $text \n] {^(LVS|PLANT) }]
    set plants [lsearch -all -inline -regexp $lines {^PLANT }]
    set lvs [lsearch -all -inline -regexp $lines {^LVS }]
    if {[llength $lvs] != 2} { return [list 0 "expected two LVS lines: [string range $text 0 300]"] }
    lassign $lvs a b
    set ok [expr {[regexp $past_re $a] && [string match "* PASS: *" $b]}]
    regsub {^PLANT \S+: (.*) -> .*$} [lindex $plants 0] {\1} pa
    set pb [expr {[llength $plants] > 1 ? [regsub {^PLANT \S+: (.*) -> .*$} [lindex $plants 1] {\1}] : "the CDL as written"}]
    return [list $ok "limit $limit; past: $pa: [regsub {^LVS \S+ } $a {}]; inside: $pb: [regsub {^LVS \S+ } $b {}]"]
}
add "gate/lvs/width" [list sh -c "tclsh $gt_pc width $gt_cdl $gl/width_past.cdl XMNC1 0.415 && \
    tclsh $gt_pc width $gt_cdl $gl/width_in.cdl XMPO1 0.855 && \
    { tclsh $gt_lvs fa_1 $gt_lay $gl/width_past.cdl; tclsh $gt_lvs fa_1 $gt_lay $gl/width_in.cdl; true; }"] \
    [list gt_lvs "device W within netgen's 1 % (sky130A_setup.tcl)" {^LVS \S+ FAIL: property errors}]
add "gate/lvs/nets" [list sh -c "tclsh $gt_pc swap $gt_cdl $gl/nets.cdl XMNS4 XMNO2 && \
    { tclsh $gt_lvs fa_1 $gt_lay $gl/nets.cdl; tclsh $gt_lvs fa_1 $gt_lay $gt_cdl; true; }"] \
    [list gt_lvs "same connections (a unique match)" {^LVS \S+ FAIL: final result: Netlists do not match}]

# XOR: near copies (checks/xor_self.py also makes the brief's planted copy)
proc gt_xor {rc text} {
    set near [regexp -line {^XOR anvil_sc_hd__near_inv_1 FAIL: equal to \S+ at site 0 of ours \(XOR ([0-9.]+) %} $text -> pn]
    set in [regexp -line {^XOR anvil_sc_hd__inv_1_tol09 FAIL: equal to \S+ at site 0 of ours \(XOR ([0-9.]+) %} $text -> pi]
    set out [regexp -line {^XOR anvil_sc_hd__inv_1_tol11 PASS} $text]
    set ok [expr {$rc == 0 && $near && $in && $out}]
    return [list $ok "limit a placement whose XOR covers at most 1 % of the kit cell's diff+poly+li1+met1 area is a copy; past: reported as a copy (the cell fails): kit inv_1 with one li1 shape moved 5 nm ([expr {$near ? "XOR $pn %" : "NOT reported"}]), inv_1 + 0.9 % of its area ([expr {$in ? "XOR $pi %" : "NOT reported"}]); inside: inv_1 + 1.1 % [expr {$out ? "not reported (passes)" : "REPORTED"}]"]
}
add "gate/xor/tolerance" [list klayout -b -r [file join $root checks xor_self.py]] gt_xor

# --- the table -----------------------------------------------------------------------
# gate | limit | just-past case (fails) | just-inside case (passes) | tests
# rows: {gate {tests} ?limit?}; a row's cells come from its test's message
# in this run ("limit ...; past: ...; inside: ..."), or from two tests (the
# first the failing case, the second the passing one) whose messages are
# quoted under the row's limit
set gt_rows {}
foreach r {li.1 li.3 li.6 li.5 m1.1 m1.2 m1.6 m1.4 poly.1a poly.2 difftap.1 difftap.3 licon.1 licon.2 ct.1 ct.2 npc.1 npc.2 nwell.1 nwell.2a lvtn.9 lvtn.9-overlap} {
    lappend gt_rows [list "DRC $r" [list gate/drc/$r]]
}
lappend gt_rows {"LVS device width" {gate/lvs/width}} {"LVS connections" {gate/lvs/nets}} \
    {"function: output swing" {gate/func/swing}} {"function: cmp42 COUT independence" {gate/func/independent}} \
    {"ccp_1 static noise margin" {gate/ccp/snm}} {"ccp_1 flip time" {gate/ccp/flip}} \
    {"ccp_1 pulse does not flip" {gate/ccp/pulse}} {"XOR near copy" {gate/xor/tolerance}} \
    {"pin access" {gate/pinaccess}} \
    {"LEF pin on its shape (zero tolerance)" {lefview/plant-pin-move lefview/fa_1} "zero tolerance: every RECT of a PIN on the pin's drawn shape"} \
    {"low-Vt pFET" {lvtpfet/refused lvs/fa_1} "pfet_01v8_lvt refused at every width (its LVTN cannot keep lvtn.9 under the HVTP strip; the 0.68 um finger limit of issue D was the rule before the strip); pfet_01v8 accepted"}

proc gt_cell {s} {
    # one table cell: no bars or line breaks, at most 240 characters
    set s [string map {| / \n { }} [string trim $s]]
    regsub -all {\s{2,}} $s { } s
    if {[string length $s] > 240} { set s "[string range $s 0 236]..." }
    return $s
}
proc gt_render {} {
    # the table from this run's results; {text missing}
    global gt_rows results
    set t "# Gates: each limit one step past and just inside\n\n"
    append t "Written by `make gates` (tests/parts/gates.tcl, issue D) from the results of the tests named in\n"
    append t "the last column; `make test` renders it again and fails (gates/report) when this file differs.\n"
    append t "DRC steps are one 5 nm manufacturing grid step; Magic is drc(full), the kit deck sky130A_mr.drc\n"
    append t "with feol, beol and offgrid. Brief targets (area, delay, penalty) are figures, not gates: they are\n"
    append t "on the unmet list.\n\n"
    append t "| gate | limit | just past (fails) | just inside (passes) | tests |\n|---|---|---|---|---|\n"
    set missing {}
    foreach row $gt_rows {
        lassign $row gate tests limit
        set msgs {}
        foreach tn $tests {
            set r [lsearch -exact -index 0 -inline $results $tn]
            if {$r eq {}} { lappend missing $tn; set r [list $tn 0 "NOT RUN"] }
            lappend msgs $r
        }
        if {[llength $tests] == 1} {
            lassign [lindex $msgs 0] tn ok m
            set lim "?"; set past "?"; set in "?"
            regexp {^limit (.*?); past: (.*?); inside: (.*)$} $m -> lim past in
            if {!$ok} { set past "FAILED: $m" }
        } else {
            lassign [lindex $msgs 0] t1 ok1 m1
            lassign [lindex $msgs 1] t2 ok2 m2
            set lim $limit
            set past "[expr {$ok1 ? "" : "FAILED: "}]$m1"
            set in "[expr {$ok2 ? "" : "FAILED: "}]$m2"
        }
        append t "| [gt_cell $gate] | [gt_cell $lim] | [gt_cell $past] | [gt_cell $in] | [join $tests {, }] |\n"
    }
    return [list $t $missing]
}
proc gt_report {} {
    global root results
    lassign [gt_render] t missing
    set built [file join $root build gates gates.md]
    chk::writefile $built $t
    set kept [file join $root reports gates.md]
    if {[info exists ::env(ANVIL_GATES_WRITE)]} {
        chk::writefile $kept $t
        set r [list [expr {![llength $missing]}] "reports/gates.md written[expr {[llength $missing] ? "; tests not run: [join $missing {, }]" : ""}]"]
    } elseif {[llength $missing]} {
        set r [list 0 "tests of the table not run: [join $missing {, }]"]
    } elseif {![file exists $kept]} {
        set r [list 0 "no reports/gates.md (make gates)"]
    } elseif {[chk::readfile $kept] ne $t} {
        set r [list 0 "reports/gates.md differs from this run's table ($built): make gates"]
    } else {
        set r [list 1 "reports/gates.md equals this run's table ([llength $::gt_rows] gates)"]
    }
    lappend results [list gates/report {*}$r]
    puts [format "%-4s %-34s %s" [status [lindex $r 0]] gates/report [lindex $r 1]]
}
if {[wanted gates/report]} { lappend final_hooks gt_report }
