// anvil_sc_hd maj3 family -- functional models (Icarus, gate-level sim).
// X = majority of A, B, C.  Pin order as sky130_fd_sc_hd__maj3.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__maj3_2 (X, A, B, C);
    output X;
    input A, B, C;
    assign X = (A & B) | (A & C) | (B & C);
    // path delays in ns: anvil_sc_hd__maj3_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & C) (A => X) = (0.177, 0.263);
        if (B & !C) (A => X) = (0.176, 0.257);
        if (!A & C) (B => X) = (0.164, 0.252);
        if (A & !C) (B => X) = (0.175, 0.228);
        if (!A & B) (C => X) = (0.157, 0.231);
        if (A & !B) (C => X) = (0.164, 0.218);
        ifnone (A => X) = (0.177, 0.263);
        ifnone (B => X) = (0.175, 0.252);
        ifnone (C => X) = (0.164, 0.231);
    endspecify
endmodule
`endcelldefine
