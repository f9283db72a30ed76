// anvil_sc_hd fah family -- functional models of the hardened full adder
// (the fa circuit with cross-coupled keeper pairs on cob and sb).
// COUT = MAJ(A, B, CIN), SUM = A ^ B ^ CIN.  Pins as sky130_fd_sc_hd__fa.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__fah_1 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__fah_2 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
endmodule
`endcelldefine
