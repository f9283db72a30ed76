// anvil_sc_hd cmp42h family -- functional model of the hardened 4:2
// compressor (the cmp42 circuit with cross-coupled keeper pairs on
// sb1, sb2, cob1, cob2).
// COUT = MAJ(X1, X2, X3); S1 = X1 ^ X2 ^ X3; SUM = S1 ^ X4 ^ CIN;
// CARRY = MAJ(S1, X4, CIN); X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT).
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__cmp42h_1 (SUM, CARRY, COUT, X1, X2, X3, X4, CIN);
    output SUM, CARRY, COUT;
    input X1, X2, X3, X4, CIN;
    wire s1 = X1 ^ X2 ^ X3;
    assign COUT = (X1 & X2) | (X1 & X3) | (X2 & X3);
    assign SUM = s1 ^ X4 ^ CIN;
    assign CARRY = (s1 & X4) | (s1 & CIN) | (X4 & CIN);
endmodule
`endcelldefine
