# netlist.tcl -- what the Qcrit flow reads from a SPICE netlist.
#
# qc::subckt_body FILE SUBCKT      -> {pins lines} (continuations joined)
# qc::internal_nodes FILE SUBCKT ?CDL?  -> nets that are not pins, CDL order first
# qc::protected NODES              -> nodes X that have a keeper node X_k
# qc::drop_ccp FILE SUBCKT NODES OUT -> copy without every device on X_k
# qc::add_devices FILE SUBCKT EXTRA OUT -> copy with EXTRA's device lines inside
#
# CCP convention (issue 5): a cross-coupled pair hung on node X adds the
# keeper node X_k (X drives an inverter whose output is X_k, X_k drives an
# inverter back onto X).

namespace eval qc {}

proc qc::readfile {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

proc qc::writefile {f text} {
    file mkdir [file dirname $f]
    set tmp $f.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $f
}

proc qc::logical_lines {text} {
    # SPICE lines with "+" continuations joined
    set out {}
    foreach l [split $text \n] {
        if {[string match +* [string trimleft $l]] && [llength $out]} {
            lset out end "[lindex $out end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

proc qc::subckt_body {file subckt} {
    if {![file exists $file]} { error "netlist $file does not exist" }
    set inside 0
    set pins {}; set body {}
    foreach l [qc::logical_lines [qc::readfile $file]] {
        set t [string trim $l]
        if {!$inside && [regexp -nocase "^\\.subckt\\s+(\\S+)\\s*(.*)\$" $t -> name rest] && $name eq $subckt} {
            set inside 1
            set pins [regexp -all -inline {\S+} $rest]
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $t]} { return [list $pins $body] }
        if {$inside} { lappend body $t }
    }
    error "no .subckt $subckt in $file"
}

proc qc::device_nets {line} {
    # nets of one device line (X, M, C, R, D, ...); {} for comments
    set f [regexp -all -inline {\S+} [regsub {\$.*} $line {}]]
    if {![llength $f] || [string match {[*.]*} [lindex $f 0]]} { return {} }
    set kind [string tolower [string index [lindex $f 0] 0]]
    switch -- $kind {
        x {
            # nets: every field up to the subcircuit/model name (the last
            # field before the first name=value)
            set k [lsearch -glob $f *=*]
            if {$k < 0} { set k [llength $f] }
            return [lrange $f 1 [expr {$k - 2}]]
        }
        m { return [lrange $f 1 4] }
        c - r - l - d - v - i { return [lrange $f 1 2] }
        default { error "unsupported device line: $line" }
    }
}

proc qc::nets {file subckt} {
    lassign [qc::subckt_body $file $subckt] pins body
    set nets {}
    foreach l $body {
        foreach n [qc::device_nets $l] { if {$n ni $nets && $n ne "0"} { lappend nets $n } }
    }
    return [list $pins $nets]
}

proc qc::cdl_nets {cdl subckt} {
    # net names of the hand-written CDL subckt, in order of appearance
    if {![file exists $cdl]} { return {} }
    if {[catch {qc::nets $cdl $subckt} r]} { return {} }
    return [lindex $r 1]
}

proc qc::internal_nodes {file subckt {cdl {}}} {
    # nets of the subckt that are not pins (pins include the supplies);
    # nodes named in the CDL first in its order, then any other in the
    # netlist's order
    lassign [qc::nets $file $subckt] pins nets
    set internal [lmap n $nets {expr {$n in $pins ? [continue] : $n}}]
    set out {}
    foreach n [qc::cdl_nets $cdl $subckt] { if {$n in $internal} { lappend out $n } }
    foreach n $internal { if {$n ni $out} { lappend out $n } }
    return $out
}

proc qc::protected {nodes} {
    # nodes X with a keeper node X_k (CCP convention)
    set out {}
    foreach n $nodes { if {"${n}_k" in $nodes} { lappend out $n } }
    return $out
}

proc qc::keepers {nodes} {
    return [lmap n [qc::protected $nodes] {string cat $n _k}]
}

proc qc::rewrite {file subckt newbody out} {
    # the file with the body of subckt replaced
    set lines [qc::logical_lines [qc::readfile $file]]
    set res {}
    set inside 0
    foreach l $lines {
        set t [string trim $l]
        if {!$inside && [regexp -nocase "^\\.subckt\\s+(\\S+)" $t -> name] && $name eq $subckt} {
            set inside 1; lappend res $l; continue
        }
        if {$inside} {
            if {[regexp -nocase {^\.ends} $t]} { set inside 0; lappend res {*}$newbody $l }
            continue
        }
        lappend res $l
    }
    qc::writefile $out "[join $res \n]\n"
}

proc qc::drop_ccp {file subckt nodes out} {
    # copy of the netlist without every device that has a terminal on the
    # keeper node of any of nodes (the CCP removed); errors when a node has
    # no keeper.  Returns the number of lines removed.
    lassign [qc::nets $file $subckt] pins nets
    set ks {}
    foreach n $nodes {
        if {"${n}_k" ni $nets} {
            error "$subckt: node $n has no keeper node ${n}_k in $file (protected: [join [qc::protected $nets] { }])"
        }
        lappend ks ${n}_k
    }
    lassign [qc::subckt_body $file $subckt] pins body
    set keep {}; set dropped 0
    foreach l $body {
        set hit 0
        foreach n [qc::device_nets $l] { if {$n in $ks} { set hit 1 } }
        if {$hit} { incr dropped } else { lappend keep $l }
    }
    qc::rewrite $file $subckt $keep $out
    return $dropped
}

proc qc::add_devices {file subckt extra out} {
    # copy of the netlist with the device lines of file `extra' appended
    # to the subckt body
    lassign [qc::subckt_body $file $subckt] pins body
    set add {}
    foreach l [qc::logical_lines [qc::readfile $extra]] {
        set t [string trim $l]
        if {$t eq "" || [string match {[*.]*} $t]} continue
        lappend add $t
    }
    if {![llength $add]} { error "no device lines in $extra" }
    qc::rewrite $file $subckt [concat $body $add] $out
}
