# drc_magic.tcl -- Magic full DRC of our cells in rows with kit cells.
#
#   ANVIL_CELLS="fa_1 maj3_2" ANVIL_OUT=build/drc \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/drc_magic.tcl
#
# For every cell two test layouts are built from build/mag and the kit's
# mag views:
#   taps__<cell>   the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1, in a
#                  normal row and in a row-flipped (MX) row above it; then
#                  the cell between kit inv_1s, with rows of kit HVT cells
#                  over every x of it on both sides (kit hd cells draw HVTP
#                  over their whole pFET half up to their edges: what a
#                  low-Vt device's LVTN must keep lvtn.9 from); then five
#                  rows of a checkerboard of the cell and kit cells of its
#                  width (checker_rows): a kit cell's HVTP meets another's
#                  diagonally at each top corner of the cell (hvtp.1, hvtp.2
#                  unless the cell's HVTP strip joins them), the cell starts
#                  a row, stands over itself across a shared VGND rail
#                  (lvtn.2 between two low-Vt cells), and has the layout's
#                  top edge as its top edge, as at a core edge
#   abut__<cell>   the cell abutted left and right to itself, to every other
#                  cell under test and to kit cells, plain and mirrored (MY),
#                  in three rows (normal, row-flipped MX, normal) with the
#                  kit tap in fixed columns as a placer puts them and the
#                  neighbour groups shifted from row to row
# Each is checked with drc(full); the error count and the first errors go to
# $ANVIL_OUT/<layout>.drc, and its GDS to $ANVIL_OUT/<layout>.gds for the
# KLayout deck.  The last line printed is "DRC <layout> <count>" per layout.

# any Tcl error stops the script with exit 1 (checks/magic_guard.tcl)
source [file join [file dirname [file normalize [info script]]] magic_guard.tcl]
if {[magic_guard]} return

set root [file dirname [file dirname [file normalize [info script]]]]
set out $::env(ANVIL_OUT)
file mkdir $out
set cells $::env(ANVIL_CELLS)
set kit {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1}
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set lib anvil_sc_hd

addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
addpath [file join $root build mag]
drc style drc(full)
drc off
snap internal

proc full {c} {
    global lib
    if {[string match sky130_* $c] || [string match ${lib}__* $c]} { return $c }
    return ${lib}__$c
}

proc place_at {cell orient x y} {
    # place cell with its abutment box's lower left at (x, y) (du)
    global inst
    incr inst
    set name i$inst
    # drop it somewhere empty first (Magic refuses a copy on top of a copy)
    set far [expr {-100000 - 4000 * $inst}]
    box values ${far}i ${far}i ${far}i ${far}i
    if {$orient eq ""} { getcell $cell } else { getcell $cell $orient }
    identify $name
    lassign [instance list abutment $name] x0 y0 x1 y1
    select cell $name
    set dx [expr {$x - $x0}]; set dy [expr {$y - $y0}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    select clear
    return [expr {$x1 - $x0}]
}

proc row {seq y flip} {
    # place a sequence of {cell orient} side by side from x = 0; a flipped
    # row mirrors every cell vertically (MX) into the row above y
    global placed
    set x 0
    foreach e $seq {
        lassign $e c o
        if {$flip} { set o [dict get {"" v h 180} $o] }
        set w [place_at $c $o $x $y]
        lappend placed [format "%8.3f %8.3f %-4s %s" [expr {$x / 200.0}] [expr {$y / 200.0}] $o $c]
        incr x $w
    }
    return $x
}

proc check {layout} {
    global out placed
    select top cell
    drc check
    drc catchup
    set n 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        lappend lines "[llength $boxes] $why"
        foreach b [lrange $boxes 0 2] { lappend lines "    at [lmap v $b {format %.3f [expr {$v / 200.0}]}]" }
    }
    set fh [open [file join $out $layout.drc] w]
    puts $fh "$layout $n"
    puts $fh [join $lines \n]
    close $fh
    set fh [open [file join $out $layout.cells] w]
    puts $fh [join $placed \n]
    close $fh
    set placed {}
    # the layout as a block flow hands it on: each cell its own GDS, no
    # implant fix-ups of Magic's own in the parent where cells interact
    cif *hier write disable
    gds write [file join $out $layout.gds]
    puts "DRC $layout $n"
}

proc width_of {c} {
    # the abutment width (du) of a cell (measured before any layout is built)
    global widths
    if {![info exists widths($c)]} { error "drc_magic: no width measured for $c" }
    return $widths($c)
}

proc measure_widths {cells} {
    global widths
    load wtmp -silent
    foreach c $cells { set widths($c) [place_at $c "" 0 0] }
}

proc fill_to {w} {
    # kit fill cells making up w du (whole sites)
    set out {}
    set site 92
    foreach f {8 4 2 1} {
        while {$w >= $f * $site} {
            lappend out [list sky130_fd_sc_hd__fill_$f ""]
            incr w [expr {-$f * $site}]
        }
    }
    return $out
}

# latch-up: every diffusion within 15 um of a tap (LU.2, LU.3).  A pair of
# neighbours wider than two such reaches cannot stand between two taps of
# one row; a placer's checkerboard of taps (ORFS: every 14 um, staggered by
# row) reaches its middle from the rows above and below.
set lu_reach 15.0
set tap_margin 1.0
proc too_wide {g} {
    global lu_reach tap_margin
    set w 0
    foreach e $g { incr w [width_of [lindex $e 0]] }
    return [expr {$w > 200 * (2 * $lu_reach - 2 * $tap_margin)}]
}

proc wide_block {g r0} {
    # one pair too wide for a tap span: the pair between two taps in the
    # middle row, with a row of fill above and below that holds a tap over
    # the point where the two cells meet (and taps at both ends), row
    # flipping alternating as in the array
    global tap H
    set wt [width_of $tap]
    lassign $g a b
    set wa [width_of [lindex $a 0]]
    set wb [width_of [lindex $b 0]]
    set side [concat [list [list $tap ""]] [fill_to [expr {$wa - $wt}]] [list [list $tap ""]] \
        [fill_to $wb] [list [list $tap ""]]]
    set mid [list [list $tap ""] $a $b [list $tap ""]]
    foreach rw [list $side $mid $side] k {0 1 2} {
        set r [expr {$r0 + $k}]
        row $rw [expr {$r * $H}] [expr {$r % 2}]
    }
}

proc tap_rows {seq nrows} {
    # rows as a placer builds them: taps in fixed columns in every row, the
    # cells in pairs between them (no cell is further than 15 um from a
    # tap), each pair padded with fill to one column width; row r starts r
    # pairs further on, so that cells meet different cells above and below
    global tap
    global wide
    set groups {}
    for {set k 0} {$k < [llength $seq]} {incr k 2} {
        set g [lrange $seq $k [expr {$k + 1}]]
        if {[too_wide $g]} { lappend wide $g } else { lappend groups $g }
    }
    set S 0
    foreach g $groups {
        set w 0
        foreach e $g { incr w [width_of [lindex $e 0]] }
        set S [expr {max($S, $w)}]
    }
    set rows {}
    set ng [llength $groups]
    for {set r 0} {$r < $nrows} {incr r} {
        set row [list [list $tap ""]]
        for {set k 0} {$k < $ng} {incr k} {
            set g [lindex $groups [expr {($k + $r) % $ng}]]
            set w 0
            foreach e $g { incr w [width_of [lindex $e 0]] }
            lappend row {*}$g {*}[fill_to [expr {$S - $w}]] [list $tap ""]
        }
        lappend rows $row
    }
    return $rows
}

proc hvt_tiles {sites} {
    # kit cells with HVTP over their whole width, 3 and 4 sites wide,
    # making up exactly sites (>= 6)
    set out {}
    while {$sites % 3 != 0} {
        lappend out [list sky130_fd_sc_hd__nand3_1 ""]
        incr sites -4
    }
    for {set k 0} {$k < $sites / 3} {incr k} { lappend out [list sky130_fd_sc_hd__inv_1 ""] }
    return $out
}

proc hvt_rows {c r0} {
    # from row r0 (a normal row): the cell between kit inv_1s, kit HVT cells
    # over all of it in the flipped row above and the normal row after that,
    # and the cell again, flipped, in the row above those: both of its
    # edges face a kit cell's HVTP at every x
    global tap H
    set inv [list sky130_fd_sc_hd__inv_1 ""]
    set sites [expr {([width_of $c] + 2 * [width_of [lindex $inv 0]]) / 92}]
    set mid [list [list $tap ""] $inv [list $c ""] $inv [list $tap ""]]
    set kit [concat [list [list $tap ""]] [hvt_tiles $sites] [list [list $tap ""]]]
    foreach rw [list $mid $kit $kit $mid] k {0 1 2 3} {
        set r [expr {$r0 + $k}]
        row $rw [expr {$r * $H}] [expr {$r % 2}]
    }
}

proc checker_rows {c r0} {
    # from row r0 (a normal row): K C K / C K C / K C K / K C K / K C K,
    # where K is a kit tap, fill and a tap as wide as the cell C.  Rows r0
    # and r0+1 share the VPWR edge: at each top corner of C a kit cell
    # beside it in its row meets, corner to corner, a kit cell over it in
    # the flipped row.  Row r0+1 starts with C (no neighbour on its left),
    # and K of row r0+2 gives it its taps across the shared VGND rail.  Rows
    # r0+3 and r0+4 share the VGND edge: C stands over C.  The last row's
    # VPWR edge is the layout's top edge, as a core's is: there C's HVTP
    # strip stands alone beside the kit's HVTP, which ends at the edge.
    global tap H
    set w [width_of $c]
    set k [concat [list [list $tap ""]] [fill_to [expr {$w - 2 * [width_of $tap]}]] [list [list $tap ""]]]
    set kck [concat $k [list [list $c ""]] $k]
    set ckc [concat [list [list $c ""]] $k [list [list $c ""]]]
    foreach rw [list $kck $ckc $kck $kck $kck] j {0 1 2 3 4} {
        set r [expr {$r0 + $j}]
        row $rw [expr {$r * $H}] [expr {$r % 2}]
    }
}

set H 544
set inst 0
set placed {}
measure_widths [concat [lmap c $cells {full $c}] $kit [list $tap] sky130_fd_sc_hd__nand3_1 \
    sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8]
foreach c $cells {
    set c [full $c]
    # between taps, normal row and row-flipped row
    set layout taps__[string map [list ${lib}__ {}] $c]
    load $layout -silent
    set seq [list [list $tap ""] [list $c ""] [list $tap ""]]
    row $seq 0 0
    row $seq $H 1
    hvt_rows $c 2
    checker_rows $c 6
    check $layout
    # abutment with itself, the other cells and kit cells
    set layout abut__[string map [list ${lib}__ {}] $c]
    load $layout -silent
    set seq {}
    foreach y [concat [lmap x $cells {full $x}] $kit] {
        # every side of ours against every side of the neighbour, a pair
        # between two taps (right|left, left|right, right|right, left|left)
        lappend seq [list $c ""] [list $y ""] [list $c h] [list $y h] [list $c ""] [list $y h] [list $c h] [list $y ""]
    }
    set r 0
    set wide {}
    foreach rw [tap_rows $seq 3] {
        row $rw [expr {$r * $H}] [expr {$r % 2}]
        incr r
    }
    foreach g $wide {
        wide_block $g $r
        incr r 3
    }
    check $layout
}
quit -noprompt
