// anvil_sc_hd maj3 family -- functional models (Icarus, gate-level sim).
// X = majority of A, B, C.  Pin order as sky130_fd_sc_hd__maj3.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__maj3_2 (X, A, B, C);
    output X;
    input A, B, C;
    assign X = (A & B) | (A & C) | (B & C);
endmodule
`endcelldefine
