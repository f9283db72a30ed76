// anvil_sc_hd hah family -- functional model of the hardened half adder
// (the ha circuit with cross-coupled keeper pairs on n and x).
// COUT = A & B, SUM = A ^ B.  Pins as sky130_fd_sc_hd__ha.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__hah_1 (COUT, SUM, A, B);
    output COUT, SUM;
    input A, B;
    assign COUT = A & B;
    assign SUM = A ^ B;
endmodule
`endcelldefine
