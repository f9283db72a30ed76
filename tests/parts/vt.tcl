# vt.tcl -- the premise of the threshold choice (sourced by tests/run.tcl):
# -vt lvt and the hardened cells' stage after a protected node use
# nfet_01v8_lvt and keep pfet_01v8, because pfet_01v8_lvt at its required
# L = 0.35 um drives less per um than pfet_01v8 at 0.15 at tt and ss (the
# timing corners; at ff it drives more, reported by `tclsh char/vtdrive.tcl ff`).
foreach corner {tt ss} {
    add "vtdrive/$corner" [list tclsh [file join $root char vtdrive.tcl] $corner] \
        {apply {{rc text} {
            set line [lindex [lsearch -all -inline -regexp [split $text \n] {^VTDRIVE }] end]
            return [list [expr {$rc == 0 && [string match "* PASS:*" $line]}] $line]
        }}}
}
run_all
