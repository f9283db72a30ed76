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
        if (!B & C) (A => X) = (0.178, 0.255);
        if (B & !C) (A => X) = (0.178, 0.248);
        if (!A & C) (B => X) = (0.166, 0.244);
        if (A & !C) (B => X) = (0.177, 0.219);
        if (!A & B) (C => X) = (0.159, 0.222);
        if (A & !B) (C => X) = (0.165, 0.209);
        ifnone (A => X) = (0.178, 0.255);
        ifnone (B => X) = (0.177, 0.244);
        ifnone (C => X) = (0.165, 0.222);
    endspecify
endmodule
`endcelldefine
