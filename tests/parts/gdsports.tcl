# gdsports.tcl -- the ports a cell's GDS gives a block that is extracted
# hierarchically (checks/gdsports.tcl), sourced by tests/run.tcl.
#
#   gdsports/<cell>                every release cell: exactly its CDL pins,
#                                  read as Magic wrote the GDS and after a
#                                  KLayout rewrite (what a block's merge does)
#   gdsports/plant-internal/<c>    a copy of the GDS with ONE internal node
#                                  label added as Magic writes a label (text and
#                                  its box on li1 67/5, taken from the cell's
#                                  own build/mag label of that node): must FAIL
#                                  naming that node as the only extra port
#   gdsports/plant-pinlabel/<c>    the just-inside twin: the same kind of label
#                                  with the name of a pin, on that pin's own li1
#                                  net away from its pin box: must PASS
#   gdsports/plant-nopin/<c>       a copy with the text of one li1 pin removed:
#                                  must FAIL naming that pin as the only missing
#                                  port
#   gdsports/unknown-cell          ANVIL_CELL=nokit_1: must fail naming it
#
# The damaged copies are made here (KLayout, build/gdsports/plant/<cell>/)
# before the tests that read them are queued, and never committed.

set gp_script [file join $root checks gdsports.tcl]
set gp_plantdir [file join $root build gdsports plant]

proc gp_wanted {names} {
    global only
    foreach n $names { if {[wanted $n]} { return 1 } }
    return 0
}

proc gp_say {name ok msg} {
    # a result decided here (no job to run)
    global results
    lappend results [list $name $ok $msg]
    puts [format "%-4s %-34s %s" [expr {$ok ? "PASS" : "FAIL"}] $name $msg]
    flush stdout
}

proc gp_line {text cell what} {
    # the last "GDSPORTS <cell> <what>..." line of a run
    return [lindex [lsearch -all -inline -regexp [split $text \n] "^GDSPORTS [chk::short $cell] $what"] end]
}

proc gp_release {cell rc text} {
    set line [gp_line $text $cell {(PASS|FAIL)}]
    if {$line eq ""} { return [list 0 "no GDSPORTS verdict (rc $rc); see the log"] }
    set ok [expr {$rc == 0 && [string match "* PASS: *" $line]}]
    return [list $ok [regsub {^GDSPORTS \S+ (PASS|FAIL): } $line {}]]
}

proc gp_planted {cell kind name plantmsg rc text} {
    # kind extra|missing: every read must report exactly that one name and
    # nothing else, and the verdict must be FAIL with exit code 1
    set verdict [gp_line $text $cell {(PASS|FAIL)}]
    set reads {}
    foreach r {written merged} {
        set l [gp_line $text $cell "$r:"]
        set ok [regexp -- "-- $kind [string map {. \\.} $name]\$" $l]
        lappend reads $r [expr {$ok ? "reports $kind $name" : "does NOT report only $kind $name"}]
        if {!$ok} { set bad 1 }
    }
    set ok [expr {$rc == 1 && [string match "* FAIL: *" $verdict] && ![string match "* FAIL: error:*" $verdict] && ![info exists bad]}]
    set pr [dict get $reads written]
    set mr [dict get $reads merged]
    return [list $ok "$plantmsg: [expr {$ok ? "caught" : "NOT caught"}] (written $pr, merged $mr)"]
}

proc gp_twin {cell plantmsg rc text} {
    set verdict [gp_line $text $cell {(PASS|FAIL)}]
    set ok [expr {$rc == 0 && [string match "* PASS: *" $verdict]}]
    return [list $ok "$plantmsg: ports [expr {$ok ? "unchanged" : "CHANGED"}] -- [regsub {^GDSPORTS \S+ } $verdict {}]"]
}

# --- the planted copies (KLayout) ---------------------------------------------

set gp_plantpy {
# plant one change into a copy of a cell's GDS (checks of checks/gdsports.tcl)
#   mode=internal  name=<internal net> box="x0 y0 x1 y1" (um): its text and box on li1 67/5
#   mode=pinlabel  pins="A B ...": a text of the first li1 pin (CDL order), with
#                  a box like Magic's label box, on that pin's li1 net away from its pin box
#   mode=nopin     pins="A B ...": the text of the last li1 pin removed
import sys
import pya
def die(msg):
    print("PLANT ERROR: " + msg)
    sys.stdout.flush()
    sys.exit(1)
LI, LITXT, LIPIN, MCON, MET1, M1TXT = (67, 20), (67, 5), (67, 16), (67, 44), (68, 20), (68, 5)
ly = pya.Layout()
ly.read(src)
top = ly.cell(cell)
if top is None:
    die("no cell %s in %s" % (cell, src))
dbu = ly.dbu
def L(ld):
    return ly.layer(ld[0], ld[1])
def um(v):
    return v * dbu
def texts(ld):
    out = []
    for s in top.shapes(L(ld)).each():
        if s.is_text():
            out.append(s)
    return out
li = pya.Region(top.begin_shapes_rec(L(LI))).merged()
mc = pya.Region(top.begin_shapes_rec(L(MCON)))
m1 = pya.Region(top.begin_shapes_rec(L(MET1))).merged()
pinset = pins.split() if pins else []
def point_box(t):
    p = t.text.trans.disp
    return pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)
def net_of(seed):
    # li1 and met1 reached from a seed region through mcon
    nli = li.interacting(seed)
    nm1 = m1.interacting(seed)
    while True:
        before = (nli.count(), nm1.count())
        # an mcon on the net's li1 or met1 joins the li1 and met1 at its spot
        via = mc.interacting(nli) + mc.interacting(nm1)
        nli = li.interacting(nli + via)
        nm1 = m1.interacting(nm1 + via)
        if (nli.count(), nm1.count()) == before:
            return nli, nm1
pintexts = pya.Region()
for ld in (LITXT, M1TXT):
    for t in texts(ld):
        if t.text_string in pinset:
            pintexts.insert(point_box(t))
if mode == "internal":
    x0, y0, x1, y1 = [int(round(float(v) / dbu)) for v in box.split()]
    b = pya.Box(x0, y0, x1, y1)
    c = b.center()
    seed = pya.Region(pya.Box(c.x - 1, c.y - 1, c.x + 1, c.y + 1))
    if li.interacting(seed).is_empty():
        die("the %s label at (%.3f, %.3f) is on no li1 of %s" % (name, um(c.x), um(c.y), cell))
    if name in pinset:
        die("%s is a pin of %s" % (name, cell))
    nli, nm1 = net_of(seed)
    if not (nli.interacting(pintexts).is_empty() and nm1.interacting(pintexts).is_empty()):
        die("the li1 under %s reaches a pin text of %s" % (name, cell))
    top.shapes(L(LITXT)).insert(pya.Text(name, pya.Trans(c.x, c.y)))
    top.shapes(L(LITXT)).insert(b)
    msg = "internal label %s (text and its %.2f um box on 67/5) at (%.3f, %.3f) um" % (name, um(b.width()), um(c.x), um(c.y))
elif mode in ("pinlabel", "nopin"):
    li_pins = [t for t in texts(LITXT) if t.text_string in pinset]
    li_pins.sort(key=lambda t: pinset.index(t.text_string))
    if not li_pins:
        die("no pin text on li1 in %s" % cell)
    if mode == "nopin":
        t = li_pins[-1]
        name = t.text_string
        p = t.text.trans.disp
        top.shapes(L(LITXT)).erase(t)
        msg = "text of pin %s at (%.3f, %.3f) um removed" % (name, um(p.x), um(p.y))
    else:
        t = li_pins[0]
        name = t.text_string
        p = t.text.trans.disp
        poly = li.interacting(pya.Region(point_box(t)))
        pinbox = pya.Region(top.begin_shapes_rec(L(LIPIN))).interacting(pya.Region(point_box(t)))
        side = int(round(0.17 / dbu))
        # away from the pin box by a box width, and room for a full box
        # (li1 is 0.17 um wide at its narrowest: the box may just fit)
        room = (poly - pinbox.sized(side)).sized(-(side // 2 - 1))
        best = None
        for q in room.decompose_trapezoids_to_region().each():
            if best is None or q.area() > best.area():
                best = q
        if best is None:
            die("no room on the li1 of pin %s of %s" % (name, cell))
        c = best.bbox().center()
        b = pya.Box(c.x - side // 2, c.y - side // 2, c.x + side // 2, c.y + side // 2)
        if not (pya.Region(b) - poly).is_empty():
            die("the label box at (%.3f, %.3f) leaves the li1 of %s" % (um(c.x), um(c.y), name))
        top.shapes(L(LITXT)).insert(pya.Text(name, pya.Trans(c.x, c.y)))
        top.shapes(L(LITXT)).insert(b)
        msg = "second label %s (text and box on 67/5) on its own li1 at (%.3f, %.3f) um, %.2f um from its pin text" % (name, um(c.x), um(c.y), um(c.distance(p)))
else:
    die("unknown mode %s" % mode)
tmp = out + ".tmp.gds"
ly.write(tmp)
import os
os.replace(tmp, out)
print("PLANT %s %s: %s" % (mode, cell, msg))
print("PLANTNAME " + name)
}

proc gp_mag_label {cell pins} {
    # the first internal li1 label of the cell's .mag: {name {x0 y0 x1 y1}} (um)
    global root
    set mag [file join $root build mag [chk::full $cell].mag]
    if {![file isfile $mag]} { error "no $mag" }
    set scale 1.0
    foreach l [split [chk::readfile $mag] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $l -> a b]} { set scale [expr {double($a) / $b}] }
        if {[regexp {^rlabel locali (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $l -> x0 y0 x1 y1 n] && [lsearch -exact $pins $n] < 0} {
            # .mag units: lambda 0.01 um times magscale
            return [list $n [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {$v * $scale * 0.01}]}]]
        }
    }
    error "no internal li1 label in $mag"
}

proc gp_plant {cell mode} {
    # make build/gdsports/plant/<cell>/plant-<mode>.gds; returns {file message name}
    global root gp_plantpy gp_plantdir
    set full [chk::full $cell]
    set pins [chk::subckt_pins [file join $root cells [chk::family $cell] $full.cdl] $full]
    set dir [file join $gp_plantdir [chk::short $full]]
    file mkdir $dir
    set out [file join $dir plant-$mode.gds]
    file delete $out
    set py [file join $gp_plantdir plant.py]
    chk::writefile $py $gp_plantpy
    set args [list -rd src=[file join $root build gds $full.gds] -rd out=$out -rd cell=$full -rd mode=$mode -rd pins=$pins]
    if {$mode eq "internal"} {
        lassign [gp_mag_label $cell $pins] name box
        lappend args -rd name=$name -rd box=$box
    } else {
        lappend args -rd name= -rd box=
    }
    if {[catch {exec klayout -b -r $py {*}$args 2>@1} log]} {
        error "klayout: [string range [string trim $log] end-300 end]"
    }
    if {![regexp {PLANT \S+ \S+: ([^\n]*)} $log -> msg] || ![regexp {PLANTNAME (\S+)} $log -> name]} {
        error "plant.py said: [string range [string trim $log] end-300 end]"
    }
    if {![file isfile $out]} { error "plant.py wrote no $out" }
    return [list $out $msg $name]
}

# --- the tests ----------------------------------------------------------------

foreach c $cells {
    add "gdsports/$c" [concat $magic [list $gp_script]] [list gp_release $c] [dict create ANVIL_CELL $c]
}

foreach c {fa_1 fah_1} {
    foreach {mode kind} {internal extra pinlabel {} nopin missing} {
        set name "gdsports/plant-$mode/$c"
        if {![gp_wanted [list $name]]} continue
        if {[lsearch -exact $cells $c] < 0} { gp_say $name 0 "$c is not in cells/release.txt"; continue }
        if {[catch {gp_plant $c $mode} p]} { gp_say $name 0 "could not plant ($mode): $p"; continue }
        lassign $p gds msg pname
        set gp_env [dict create ANVIL_CELL $c ANVIL_GDS $gds]
        if {$kind eq ""} {
            add $name [concat $magic [list $gp_script]] [list gp_twin $c $msg] $gp_env
        } else {
            add $name [concat $magic [list $gp_script]] [list gp_planted $c $kind $pname $msg] $gp_env
        }
    }
}

# a cell that does not exist must be named in a clear error
add "gdsports/unknown-cell" [concat $magic [list $gp_script]] \
    {apply {{rc text} {
        set line [lindex [lsearch -all -inline -regexp [split $text \n] {^GDSPORTS }] end]
        set ok [expr {$rc == 1 && [regexp {FAIL: error: unknown cell 'nokit_1'} $line]}]
        return [list $ok "ANVIL_CELL=nokit_1: [expr {$ok ? "refused" : "NOT refused clearly"}] -- $line"]
    }}} [dict create ANVIL_CELL nokit_1]
run_all
