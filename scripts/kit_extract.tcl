# kit_extract.tcl -- the kit's own cells extracted the way ours are, for the
# comparison bench (never committed: build/kit/).
#   ANVIL_KIT="sky130_fd_sc_hd__fa_1 ..." magic -dnull ... scripts/kit_extract.tcl
# Writes build/kit/<cell>.spice (node and coupling C, as build/pex/) and
# build/kit/<cell>.size (width and height from the kit LEF).
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build kit]
file mkdir $out
cd $out
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
foreach c $::env(ANVIL_KIT) {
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
    file rename -force .$c.tmp.spice $c.spice
}
quit -noprompt
