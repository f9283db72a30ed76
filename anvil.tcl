# anvil.tcl -- anvil_sc_hd add-on arithmetic cells for sky130_fd_sc_hd.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#   % source anvil.tcl
#   % anvil::build fa -drive 2 -vt lvt
#   % anvil::build fah -drive 1 -ccp {cob sb}
#   % anvil::views fah_1
#
# Procedures live in tcl/, one cell family per folder in cells/.

namespace eval anvil {
    variable root [file dirname [file normalize [info script]]]
}
if {![info exists ::sky130::ruleset]} {
    error "anvil: the sky130A device generators are not loaded; start magic with -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
}
foreach f {rules circuit place devices route template build views} {
    source [file join $::anvil::root tcl $f.tcl]
}
anvil::load_rules
