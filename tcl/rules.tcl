# rules.tcl -- the anvil_sc_hd template and the sky130A rule values it is built from.
#
# Every length is given in microns and read through anvil::rule.  Geometry is
# computed in Magic internal units (du, 5 nm; sky130A magscale 1 2) so that all
# arithmetic is exact on the manufacturing grid.  Values the device generator
# itself uses are read from the generator's own ruleset ($sky130::ruleset).

namespace eval anvil {
    variable R
    array set R {}
}

# microns -> internal units (5 nm), and back
proc anvil::du {um} { return [expr {int(round($um * 200.0))}] }
proc anvil::um {du} { return [format %.3f [expr {$du / 200.0}]] }

proc anvil::rule {name} {
    variable R
    if {![info exists R($name)]} { error "anvil: no rule constant named '$name'" }
    return $R($name)
}
# the same in internal units
proc anvil::r {name} { return [anvil::du [anvil::rule $name]] }

proc anvil::gen_rule {name} {
    # a value of the sky130A device generator's ruleset (sky130A.tcl)
    if {[info exists ::sky130::ruleset] && [dict exists $::sky130::ruleset $name]} {
        return [dict get $::sky130::ruleset $name]
    }
    error "anvil: the sky130 device generator ruleset has no '$name' (is sky130A.magicrc loaded?)"
}

proc anvil::load_rules {} {
    variable R
    array set R [list \
        site            0.46 \
        row             2.72 \
        rail_w          0.48 \
        track_x0        0.23 \
        track_dx        0.46 \
        track_y0        0.17 \
        track_dy        0.34 \
        nwell_ext       0.19 \
        nwell_y0        1.305 \
        nwell_y1        2.91 \
        nsdm_y0        -0.19 \
        nsdm_y1         1.015 \
        psdm_y0         1.355 \
        psdm_y1         2.91 \
        pwell_y1        1.015 \
        ndiff_y0        0.235 \
        ncontact_li_top 0.71 \
        pcontact_li_bot 1.70 \
        spread_step     0.04 \
        spread_tries    6 \
        diff_to_edge    0.135 \
        poly_to_edge    0.105 \
        li_w            0.17 \
        li_s            0.17 \
        li_area         0.0561 \
        li_rail_h       0.17 \
        mcon            0.17 \
        mcon_s          0.19 \
        m1_w            0.14 \
        m1_s            0.14 \
        m1_via_pad      0.29 \
        m1_encl         0.03 \
        m1m2_pad        0.32 \
        m1m2_pad_w      0.26 \
        npc_encl        0.10 \
        npc_s           0.27 \
        npc_to_diffc    0.09 \
        licon           0.17 \
        poly_w          0.15 \
        poly_s          0.21 \
        poly_to_diff    0.075 \
        pc_to_ndiff     0.19 \
        pc_to_pdiff     0.235 \
        poly_encl_pc    0.05 \
        poly_encl_pc_dir 0.08 \
        li_encl_dir     0.08 \
        diff_encl_c     0.06 \
        diff_s          0.27 \
        lvt_space       0.36 \
        lvt_sd_space    0.415 \
        lvt_pfet_l      0.35 \
        lvtn_encl_gate  0.18 \
        lvtn_hvtp_s     0.38 \
        lvtn_s          0.38 \
        hvtp_w          0.38 \
        hvtp_pfet_s     0.18 \
        nsdm_encl_ndiff 0.125 \
        nwell_encl_pdiff 0.18 \
        min_nfet_w      0.42 \
        min_pfet_w      0.42 \
    ]
    # HVTP: kit hd cells draw it over their whole pFET half up to the row
    # edge (y 1.25..2.72), and the flipped row above continues it.  A cell
    # without it would let two kit cells' HVTP meet corner to corner at its
    # top corners (hvtp.1, hvtp.2).  Every cell of ours draws an HVTP strip
    # as tall as hvtp.1 centred on its top edge, as the nwell and psdm cross
    # that edge: the strips of the rows on both sides coincide, and a kit
    # cell's HVTP on either side overlaps it.  At a core edge (no row
    # beyond) a kit neighbour's HVTP ends at the edge while the strip goes
    # on past it: there the kit's top edge and the strip's bottom edge would
    # face each other hvtp_w/2 apart (hvtp.1), so at each end the strip
    # reaches down as far as the kit's does, over hvtp_end_w = hvtp_w (wide
    # enough at the start or end of a row with no neighbour, and the
    # diagonal to the kit's edge is then longer than hvtp_w).  pFET gates
    # (pfet_01v8, not HVT) stay hvtp.4 from all of it.
    set R(hvtp_y0) [expr {$R(row) - $R(hvtp_w) / 2}]
    set R(hvtp_y1) [expr {$R(row) + $R(hvtp_w) / 2}]
    set R(hvtp_end_y0) [expr {$R(row) - $R(hvtp_w)}]
    set R(hvtp_end_w) $R(hvtp_w)
    set R(pdiff_y1) [expr {$R(hvtp_y0) - $R(hvtp_pfet_s)}]
    # a cell with low-Vt nFETs draws its nFET row high: their LVTN (the gate
    # grown by lvtn_encl_gate) stays half of lvtn.2 above the bottom edge,
    # so two such cells stacked across a shared VGND rail keep lvtn.2
    set R(ndiff_y0_lvt) [expr {$R(lvtn_s) / 2 + $R(lvtn_encl_gate)}]
    # values the generator draws with
    set R(gate_to_diffcont) [anvil::gen_rule gate_to_diffcont]
    set R(diff_extension)   [anvil::gen_rule diff_extension]
    set R(gate_extension)   [anvil::gen_rule gate_extension]
    set R(contact_size)     [anvil::gen_rule contact_size]
    set R(diff_surround)    [anvil::gen_rule diff_surround]
    set R(metal_surround)   [anvil::gen_rule metal_surround]
}

# half sizes of the router's drawn shapes (du)
proc anvil::half {what} {
    switch -- $what {
        li     { return [expr {[anvil::r li_w] / 2}] }
        m1     { return [expr {[anvil::r m1_w] / 2}] }
        m1via  { return [expr {[anvil::r m1_via_pad] / 2}] }
        mcon   { return [expr {[anvil::r mcon] / 2}] }
        default { error "anvil: unknown shape '$what'" }
    }
}
