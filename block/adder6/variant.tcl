# variant.tcl -- the netlists of the adder tree's three builds, from the one
# hand-written source block/adder6/adder6.v (sourced by checks/block.tcl).
#
#   anvil    the source as written: every cell of the release, the hardened
#            fah_1 fah_2 hah_1 cmp42h_1 included (the design of record); a
#            hardened cell that is not in cells/release.txt yet is built as
#            its plain twin (variant::released), and the report and the
#            unmet list say so
#   standin  DEVELOPMENT ONLY: each hardened cell replaced by its plain twin
#            (fah_N -> fa_N, hah_1 -> ha_1, cmp42h_1 -> cmp42_1), for use
#            while the hardened views do not exist yet
#   kit      the same tree from kit cells: fa/ha/maj3/xor3 of
#            sky130_fd_sc_hd at the same drive, each 4:2 compressor as two
#            kit full adders (COUT = MAJ(X1,X2,X3) from the first), falvt_2 as
#            fa_2, the ccp_1 keeper left out (the kit has none)

namespace eval variant {
    variable twins {fah_1 fa_1 fah_2 fa_2 hah_1 ha_1 cmp42h_1 cmp42_1}
    variable kit {
        fa_1 fa_1 fa_2 fa_2 fa_4 fa_4 falvt_2 fa_2 fah_1 fa_1 fah_2 fa_2
        ha_1 ha_1 ha_2 ha_2 hah_1 ha_1 maj3_2 maj3_2 xor3_2 xor3_2
    }
    variable cmp42kit {cmp42_1 fa_1 cmp42_2 fa_2 cmp42h_1 fa_1}
}

proc variant::cells {text} {
    # the anvil cells a netlist instantiates (short names, sorted)
    set out {}
    foreach {- c} [regexp -all -inline {anvil_sc_hd__(\w+)\s+\w+\s*\(} $text] { lappend out $c }
    return [lsort -unique $out]
}

proc variant::released {text release} {
    # {text swapped}: $text with each hardened cell that is not in the list
    # $release replaced by its plain twin; swapped lists {hardened twin n}
    variable twins
    set swapped {}
    foreach {h p} $twins {
        if {$h in $release} continue
        set n [regsub -all "anvil_sc_hd__$h\\M" $text "anvil_sc_hd__$p" text]
        if {$n} { lappend swapped [list $h $p $n] }
    }
    return [list $text $swapped]
}

proc variant::netlist {name src} {
    # text of the netlist of variant $name from source text $src
    variable twins; variable kit; variable cmp42kit
    switch -- $name {
        anvil { return $src }
        standin {
            set t $src
            foreach {h p} $twins { regsub -all "anvil_sc_hd__$h\\M" $t "anvil_sc_hd__$p" t }
            return "// STAND-IN NETLIST (development only): hardened cells replaced by plain twins\n$t"
        }
        kit {
            set t $src
            regsub -all {\(\* keep \*\) anvil_sc_hd__ccp_1[^;]*;} $t {// (no kit keeper)} t
            foreach {a k} $kit { regsub -all "anvil_sc_hd__$a\\M" $t "sky130_fd_sc_hd__$k" t }
            set mods ""
            foreach {a k} $cmp42kit {
                regsub -all "anvil_sc_hd__$a\\M" $t "kit_$a" t
                append mods [string map [list @A@ $a @K@ $k] {
// @A@ from two kit full adders
module kit_@A@ (input X1, X2, X3, X4, CIN, output SUM, CARRY, COUT);
    wire s1;
    sky130_fd_sc_hd__@K@ fa_a (.A(X1), .B(X2), .CIN(X3), .SUM(s1), .COUT(COUT));
    sky130_fd_sc_hd__@K@ fa_b (.A(s1), .B(X4), .CIN(CIN), .SUM(SUM), .COUT(CARRY));
endmodule
}]
            }
            if {[regexp {anvil_sc_hd__\w+} $t m]} { error "kit variant: no kit mapping for $m" }
            return "// KIT-ONLY REFERENCE of block/adder6/adder6.v (written by block/adder6/variant.tcl)\n$t$mods"
        }
        default { error "unknown variant '$name' (anvil, standin, kit)" }
    }
}
