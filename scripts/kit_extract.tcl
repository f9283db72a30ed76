# kit_extract.tcl -- the kit's own cells extracted the way ours are, for the
# comparison bench (never committed: build/kit/).
#   ANVIL_KIT="sky130_fd_sc_hd__fa_1 ..." magic -dnull ... scripts/kit_extract.tcl
# Reads the kit's GDS and writes build/kit/<cell>.spice with node and
# coupling C, with the same extraction and ext2spice settings as
# build/pex/ (tcl/views.tcl).  Areas come from the kit LEF (char/compare.tcl).
# Prints "KIT <cell> <devices>" per cell; a cell missing from the GDS or an
# extraction without devices stops the run with exit code 1.
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build kit]
file mkdir $out
cd $out
if {[catch {
    gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    foreach c $::env(ANVIL_KIT) {
        # `load` of an unknown name would make an empty cell silently
        if {[lsearch -exact [cellname list allcells] $c] < 0} { error "kit cell $c is not in the kit GDS" }
        load $c
        select top cell
        foreach f [glob -nocomplain *.ext] { file delete $f }
        extract path .
        extract all
        ext2spice default
        ext2spice format ngspice
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -o .$c.tmp.spice
        set fh [open .$c.tmp.spice]; set t [read $fh]; close $fh
        set ndev [regexp -all -line {^X\S+ .*sky130_fd_pr__} $t]
        if {$ndev == 0} { error "kit cell $c: extraction has no devices" }
        if {[regexp {special_nfet|special_pfet} $t]} { error "kit cell $c: extracted devices the ngspice models do not define" }
        file rename -force .$c.tmp.spice $c.spice
        puts "KIT $c $ndev devices"
    }
    foreach f [glob -nocomplain *.ext] { file delete $f }
} err]} {
    puts stderr "kit_extract: $err"
    exit 1
}
quit -noprompt
