# circuit.tcl -- what a cell file says: devices, then nets, then pins.
#
# A cell family file (cells/<family>/<family>.tcl) describes its transistor
# circuit with these procedures.  A "column" is one poly gate line shared by
# an nFET (bottom row) and a pFET (top row) on the same gate net, the way a
# static CMOS cell is laid out; either half may be absent.
#
#   anvil::cmos NAME GATE -n {LEFT RIGHT} -p {LEFT RIGHT} -wn W -wp W
#               ?-vtn svt|lvt? ?-vtp svt|lvt? ?-m FINGERS?
#   anvil::nmos NAME GATE {LEFT RIGHT} -w W ?-vt lvt? ?-m FINGERS?
#   anvil::pmos NAME GATE {LEFT RIGHT} -w W ?-vt lvt? ?-m FINGERS?
#   anvil::nodes NAME ...          internal nets named in layout and netlists
#   anvil::pins -in {A B} -out {X}  signal pins in the kit's order
#
# Supplies are always VGND/VPWR (met1 rails) and VNB/VPB (body).

namespace eval anvil {
    variable C
    array set C {}
}

proc anvil::circuit_reset {cell} {
    variable C
    array unset C
    array set C [list cell $cell columns {} nodes {} inputs {} outputs {} ndev 0]
}

proc anvil::_opts {where defaults arglist} {
    # parse -key value options against a default dict; unknown keys are an error
    set d $defaults
    if {[llength $arglist] % 2} { error "anvil: $where: options must come in -key value pairs: $arglist" }
    foreach {k v} $arglist {
        set key [string trimleft $k -]
        if {![dict exists $defaults $key]} {
            error "anvil: $where: unknown option $k (known: [join [lmap x [dict keys $defaults] {string cat - $x}] {, }])"
        }
        dict set d $key $v
    }
    return $d
}

proc anvil::_device {cell name type gate nets w l} {
    if {[llength $nets] != 2} { error "anvil: $cell: device $name needs {LEFT RIGHT} source/drain nets, got '$nets'" }
    foreach n [concat $gate $nets] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $n]} { error "anvil: $cell: device $name: bad net name '$n'" }
    }
    set minw [expr {[string match n* $type] ? [anvil::rule min_nfet_w] : [anvil::rule min_pfet_w]}]
    if {$w < $minw - 1e-9} {
        error "anvil: $cell: device $name ($type) W=$w is below $minw um (no ngspice model for narrower standard-cell FETs)"
    }
    if {$type eq "pfet_lvt" && abs($l - [anvil::rule lvt_pfet_l]) > 1e-9} {
        error "anvil: $cell: device $name is pfet_01v8_lvt and needs L = [anvil::rule lvt_pfet_l] um, got $l"
    }
    return [dict create name $name type $type w $w l $l left [lindex $nets 0] right [lindex $nets 1]]
}

proc anvil::_vt_type {base vt cell name} {
    switch -- $vt {
        svt { return $base }
        lvt { return ${base}_lvt }
        default { error "anvil: $cell: device $name: threshold '$vt' is not svt or lvt" }
    }
}

proc anvil::_add_columns {name gate n p m} {
    variable C
    if {![string is integer -strict $m] || $m < 1} { error "anvil: $C(cell): device $name: -m must be a positive integer, got '$m'" }
    foreach col $C(columns) {
        if {[dict get $col base] eq $name} { error "anvil: $C(cell): device name '$name' used twice" }
    }
    for {set k 0} {$k < $m} {incr k} {
        set cname [expr {$m > 1 ? "${name}_$k" : $name}]
        set col [dict create name $cname base $name gate $gate n {} p {}]
        if {$n ne {}} { dict set n name ${cname}n; dict set col n $n }
        if {$p ne {}} { dict set p name ${cname}p; dict set col p $p }
        lappend C(columns) $col
    }
}

proc anvil::cmos {name gate args} {
    variable C
    set o [anvil::_opts "device $name" {n {} p {} wn 0.42 wp 0.42 vtn svt vtp svt ln 0.15 lp 0.15 m 1} $args]
    if {[dict get $o n] eq {} || [dict get $o p] eq {}} { error "anvil: $C(cell): cmos $name needs both -n and -p" }
    set tn [anvil::_vt_type nfet [dict get $o vtn] $C(cell) $name]
    set tp [anvil::_vt_type pfet [dict get $o vtp] $C(cell) $name]
    set lp [dict get $o lp]
    if {$tp eq "pfet_lvt"} { set lp [anvil::rule lvt_pfet_l] }
    set n [anvil::_device $C(cell) $name $tn $gate [dict get $o n] [dict get $o wn] [dict get $o ln]]
    set p [anvil::_device $C(cell) $name $tp $gate [dict get $o p] [dict get $o wp] $lp]
    anvil::_add_columns $name $gate $n $p [dict get $o m]
}

proc anvil::order {names} {
    # the placer's column search starts from the declaration order; a family
    # may name another (device names; devices it leaves out follow, as
    # declared)
    variable C
    set cols {}
    foreach b $names {
        set hit 0
        foreach col $C(columns) { if {[dict get $col base] eq $b} { lappend cols $col; set hit 1 } }
        if {!$hit} { error "anvil: $C(cell): anvil::order names no device '$b'" }
    }
    foreach col $C(columns) { if {[dict get $col base] ni $names} { lappend cols $col } }
    set C(columns) $cols
}

proc anvil::nmos {name gate nets args} {
    variable C
    set o [anvil::_opts "device $name" {w 0.42 vt svt l 0.15 m 1} $args]
    set t [anvil::_vt_type nfet [dict get $o vt] $C(cell) $name]
    anvil::_add_columns $name $gate [anvil::_device $C(cell) $name $t $gate $nets [dict get $o w] [dict get $o l]] {} [dict get $o m]
}

proc anvil::pmos {name gate nets args} {
    variable C
    set o [anvil::_opts "device $name" {w 0.42 vt svt l 0.15 m 1} $args]
    set t [anvil::_vt_type pfet [dict get $o vt] $C(cell) $name]
    set l [dict get $o l]
    if {$t eq "pfet_lvt"} { set l [anvil::rule lvt_pfet_l] }
    anvil::_add_columns $name $gate {} [anvil::_device $C(cell) $name $t $gate $nets [dict get $o w] $l] [dict get $o m]
}

proc anvil::nodes {args} {
    variable C
    foreach n $args { if {$n ni $C(nodes)} { lappend C(nodes) $n } }
}

proc anvil::pins {args} {
    variable C
    set o [anvil::_opts "pins" {in {} out {}} $args]
    set C(inputs) [dict get $o in]
    set C(outputs) [dict get $o out]
}

# --- queries used by placement, routing and the views ---------------------

proc anvil::supplies {} { return {VGND VPWR} }

proc anvil::circuit_nets {} {
    # every net touched by a device, in first-seen order
    variable C
    set nets {}
    foreach col $C(columns) {
        foreach n [list [dict get $col gate]] { if {$n ni $nets} { lappend nets $n } }
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            foreach k {left right} {
                set n [dict get $d $k]
                if {$n ni $nets} { lappend nets $n }
            }
        }
    }
    return $nets
}

proc anvil::circuit_check {} {
    # a circuit must use each pin, keep supplies off gates, and name real nodes
    variable C
    set nets [anvil::circuit_nets]
    foreach p [concat $C(inputs) $C(outputs)] {
        if {$p ni $nets} { error "anvil: $C(cell): pin $p is not connected to any device" }
    }
    foreach n $C(nodes) {
        if {$n ni $nets} { error "anvil: $C(cell): declared node '$n' is not a net of the circuit" }
    }
    foreach col $C(columns) {
        if {[dict get $col gate] in [anvil::supplies]} {
            error "anvil: $C(cell): device [dict get $col name] has a supply on its gate"
        }
        set d [dict get $col n]
        if {$d ne {} && "VPWR" in [list [dict get $d left] [dict get $d right]]} {
            error "anvil: $C(cell): nFET [dict get $col name] touches VPWR; not supported by the row template"
        }
        set d [dict get $col p]
        if {$d ne {} && "VGND" in [list [dict get $d left] [dict get $d right]]} {
            error "anvil: $C(cell): pFET [dict get $col name] touches VGND; not supported by the row template"
        }
    }
    # no pfet_01v8_lvt: its LVTN keeps lvtn.9 from the HVTP strip on the top
    # edge, which leaves a pFET below 0.5 um (and at the L = 0.35 um it
    # needs, it drives less than pfet_01v8: char/vtdrive.tcl)
    foreach col $C(columns) {
        set d [dict get $col p]
        if {$d ne {} && [dict get $d type] eq "pfet_lvt"} {
            error "anvil: $C(cell): pFET [dict get $d name] is pfet_01v8_lvt, which the row template does not draw: its LVTN would keep lvtn.9 = [anvil::rule lvtn_hvtp_s] um from the HVTP strip on the cell's top edge ([anvil::rule hvtp_y0] um), leaving no finger of the minimum width; use pfet_01v8"
        }
    }
    # a cell with a low-Vt nFET draws its whole nFET row high (nhigh)
    set C(nhigh) 0
    foreach col $C(columns) {
        set d [dict get $col n]
        if {$d ne {} && [dict get $d type] eq "nfet_lvt"} { set C(nhigh) 1 }
    }
    foreach col $C(columns) {
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            set wmax [anvil::fet_wmax $row]
            if {[dict get $d w] > $wmax + 1e-9} {
                if {$row eq "p"} {
                    set why "pFET gates stay hvtp.4 = [anvil::rule hvtp_pfet_s] um below the HVTP strip on the top edge"
                } else {
                    set why [expr {$C(nhigh) ? "a cell with low-Vt nFETs starts its nFET row at [anvil::rule ndiff_y0_lvt] um, lvtn.2 to a neighbour across the VGND rail" : "nsdm ends at [anvil::rule nsdm_y1] um"}]
                }
                error "anvil: $C(cell): [expr {$row eq "p" ? "pFET" : "nFET"}] [dict get $d name] W=[dict get $d w] um is wider than [anvil::um [anvil::du $wmax]] um, the widest finger of the row ($why): use more fingers (-m)"
            }
        }
    }
    # every signal net needs at least two connections (or be a pin)
    array set cnt {}
    foreach col $C(columns) {
        incr cnt([dict get $col gate])
        foreach row {n p} {
            set d [dict get $col $row]
            if {$d eq {}} continue
            incr cnt([dict get $d left]); incr cnt([dict get $d right])
        }
    }
    foreach n [array names cnt] {
        if {$n in [anvil::supplies] || $n in $C(inputs) || $n in $C(outputs)} continue
        if {$cnt($n) < 2} { error "anvil: $C(cell): net '$n' has a single connection (dangling)" }
    }
}
