// anvil_sc_hd xor3 family -- functional model.
// X = A ^ B ^ C.  Pins as sky130_fd_sc_hd__xor3.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__xor3_2 (X, A, B, C);
    output X;
    input A, B, C;
    assign X = A ^ B ^ C;
endmodule
`endcelldefine
