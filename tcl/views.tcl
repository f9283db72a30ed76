# views.tcl -- LEF and extracted netlists of a built cell.
#
#   anvil::views CELL   writes, from build/mag/<cell>.mag,
#     build/lef/<cell>.lef         abstract (pins on li1/met1, OBS)
#     build/lvs/<cell>.spice       device netlist for LVS (no parasitics)
#     build/pex/<cell>.spice       netlist with parasitic C (node and
#                                  coupling) for simulation
# Every file is written under a temporary name and renamed when complete.

proc anvil::full_name {cell} {
    # accept fa_1 or anvil_sc_hd__fa_1
    variable lib
    if {[string match ${lib}__* $cell]} { return $cell }
    return ${lib}__$cell
}

proc anvil::views {cell} {
    set cell [anvil::full_name $cell]
    set mag [file join $::anvil::root build mag $cell.mag]
    if {![file exists $mag]} {
        error "anvil: views: no layout for $cell ($mag); run anvil::build first"
    }
    anvil::parse_cell $cell
    set here [pwd]
    set work [anvil::build_dir ext/$cell]
    cd $work
    if {[catch {anvil::_views $cell $mag} err opts]} {
        cd $here
        return -options $opts $err
    }
    cd $here
    return [list [file join $::anvil::root build lef $cell.lef] \
                 [file join $::anvil::root build lvs $cell.spice] \
                 [file join $::anvil::root build pex $cell.spice]]
}

proc anvil::_views {cell mag} {
    foreach c [list $cell] {
        if {[lsearch -exact [cellname list allcells] $c] >= 0} { cellname delete $c }
    }
    load [file rootname $mag]
    select top cell
    # LEF
    set lefdir [anvil::build_dir lef]
    set tmp [file join $lefdir .$cell.tmp.lef]
    lef write $tmp
    file rename -force $tmp [file join $lefdir $cell.lef]
    # parasitics: node and coupling capacitance from a clean extraction.
    # Magic's extresist (R) was measured here to double count capacitance:
    # with it, pin A of maj3_2 summed 2.41 fF of C against 1.31 fF without
    # (input capacitance 4.74 fF simulated against 3.63 fF, the kit's
    # comparable gate has 3.25 fF), so the netlist carries C only.
    foreach f [glob -nocomplain *.ext *.res.ext *.nodes *.sim] { file delete $f }
    extract path .
    extract all
    ext2spice default
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    set pexdir [anvil::build_dir pex]
    set tmp [file join $pexdir .$cell.tmp.spice]
    ext2spice -o $tmp
    file rename -force $tmp [file join $pexdir $cell.spice]
    # LVS netlist: devices only
    foreach f [glob -nocomplain *.ext *.res.ext *.nodes *.sim] { file delete $f }
    extract no all
    extract do local
    extract all
    ext2spice default
    ext2spice extresist off
    ext2spice lvs
    set lvsdir [anvil::build_dir lvs]
    set tmp [file join $lvsdir .$cell.tmp.spice]
    ext2spice -o $tmp
    file rename -force $tmp [file join $lvsdir $cell.spice]
}
