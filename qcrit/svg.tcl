# svg.tcl -- the sweep plot (peak output deviation vs injected charge) as a
# plain SVG written from Tcl (no plotting package on this machine).

proc qc::svg_plot {file title curves vdd} {
    # curves: list of {label {q_fC dev_V ...}}
    set W 760; set H [expr {max(440, 50 + 13 * [llength $curves])}]
    set x0 60; set x1 560; set y0 390; set y1 40
    variable qmin; variable qmax
    set qa [expr {$qmin * 1e15}]; set qb [expr {$qmax * 1e15}]
    set ymax [expr {ceil($vdd * 10) / 10.0}]
    set X [list apply {{qa qb x0 x1 q} { expr {$x0 + ($q - $qa) / ($qb - $qa) * ($x1 - $x0)} }} $qa $qb $x0 $x1]
    set Y [list apply {{ymax y0 y1 v} { expr {$y0 - max(0.0, min($v, $ymax)) / $ymax * ($y0 - $y1)} }} $ymax $y0 $y1]
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append s "<rect x=\"0\" y=\"0\" width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    append s "<text x=\"$x0\" y=\"22\" font-size=\"13\">[qc::xml $title]</text>\n"
    # axes and grid
    for {set q 20} {$q <= 120} {incr q 20} {
        set x [format %.1f [{*}$X $q]]
        append s "<line x1=\"$x\" y1=\"$y0\" x2=\"$x\" y2=\"$y1\" stroke=\"#ddd\"/>\n"
        append s "<text x=\"$x\" y=\"[expr {$y0 + 16}]\" text-anchor=\"middle\">$q</text>\n"
    }
    for {set k 0} {$k <= int($ymax * 5 + 0.5)} {incr k} {
        set v [expr {$k * 0.2}]
        set y [format %.1f [{*}$Y $v]]
        append s "<line x1=\"$x0\" y1=\"$y\" x2=\"$x1\" y2=\"$y\" stroke=\"#ddd\"/>\n"
        append s "<text x=\"[expr {$x0 - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\">[format %.1f $v]</text>\n"
    }
    append s "<rect x=\"$x0\" y=\"$y1\" width=\"[expr {$x1 - $x0}]\" height=\"[expr {$y0 - $y1}]\" fill=\"none\" stroke=\"black\"/>\n"
    append s "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$y0 + 34}]\" text-anchor=\"middle\">injected charge (fC)</text>\n"
    append s "<text x=\"16\" y=\"[expr {($y0 + $y1) / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {($y0 + $y1) / 2}])\">peak output deviation (V)</text>\n"
    set yh [format %.1f [{*}$Y [expr {$vdd / 2.0}]]]
    append s "<line x1=\"$x0\" y1=\"$yh\" x2=\"$x1\" y2=\"$yh\" stroke=\"black\" stroke-dasharray=\"6 4\"/>\n"
    append s "<text x=\"[expr {$x1 - 4}]\" y=\"[expr {$yh - 4}]\" text-anchor=\"end\">VDD/2</text>\n"
    set colors {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}
    set k 0
    set ly $y1
    foreach c $curves {
        lassign $c label pts
        set col [lindex $colors [expr {$k % [llength $colors]}]]
        set dash [expr {($k / [llength $colors]) % 2 ? " stroke-dasharray=\"4 3\"" : ""}]
        set path {}
        foreach {q v} $pts { lappend path "[format %.1f [{*}$X $q]],[format %.1f [{*}$Y $v]]" }
        append s "<polyline fill=\"none\" stroke=\"$col\" stroke-width=\"1.4\"$dash points=\"[join $path { }]\"/>\n"
        if {$ly < $H - 10} {
            append s "<line x1=\"[expr {$x1 + 12}]\" y1=\"[expr {$ly - 4}]\" x2=\"[expr {$x1 + 32}]\" y2=\"[expr {$ly - 4}]\" stroke=\"$col\" stroke-width=\"2\"$dash/>\n"
            append s "<text x=\"[expr {$x1 + 36}]\" y=\"$ly\">[qc::xml $label]</text>\n"
            set ly [expr {$ly + 13}]
        }
        incr k
    }
    append s "</svg>\n"
    qc::writefile $file $s
}

proc qc::xml {t} { return [string map {& &amp; < &lt; > &gt; \" &quot;} $t] }
