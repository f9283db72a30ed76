# lvtpfet.tcl -- a pfet_01v8_lvt is refused (sourced by tests/run.tcl): its
# LVTN would keep lvtn.9 from the HVTP strip on every cell's top edge, which
# leaves no finger of the minimum width.  tests/cases/lvtpinv.tcl asks for
# one; the build must stop with an error naming the device and the rule.
set lp_case [file join $root tests cases lvtpinv.tcl]
add "lvtpfet/refused" [concat $magic [list [file join $root checks case_build.tcl]]] \
    {apply {{rc text} {
        set line [lindex [lsearch -all -inline [split $text \n] CASE*] end]
        set ok [expr {$rc != 0 && [regexp {pFET i\S* is pfet_01v8_lvt, which the row template does not draw: .*lvtn\.9} $line]}]
        return [list $ok "a pfet_01v8_lvt: [expr {$ok ? "refused" : "NOT refused"}] -- [string range $line 0 160]"]
    }}} [dict create ANVIL_CASE $lp_case ANVIL_CELL lvtpinv_1]
