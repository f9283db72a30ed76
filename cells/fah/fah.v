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
    // path delays in ns: anvil_sc_hd__fah_1__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.285, 0.697);
        if (B & !CIN) (A => COUT) = (0.283, 0.680);
        if (!A & CIN) (B => COUT) = (0.277, 0.699);
        if (A & !CIN) (B => COUT) = (0.287, 0.650);
        if (!A & B) (CIN => COUT) = (0.270, 0.660);
        if (A & !B) (CIN => COUT) = (0.276, 0.636);
        if (!B & !CIN) (A => SUM) = (0.257, 1.099);
        if (!B & CIN) (A => SUM) = (1.046, 0.798);
        if (B & !CIN) (A => SUM) = (1.039, 0.776);
        if (B & CIN) (A => SUM) = (0.374, 0.626);
        if (!A & !CIN) (B => SUM) = (0.247, 1.075);
        if (!A & CIN) (B => SUM) = (1.048, 0.816);
        if (A & !CIN) (B => SUM) = (1.031, 0.780);
        if (A & CIN) (B => SUM) = (0.369, 0.598);
        if (!A & !B) (CIN => SUM) = (0.245, 1.070);
        if (!A & B) (CIN => SUM) = (1.019, 0.808);
        if (A & !B) (CIN => SUM) = (1.017, 0.787);
        if (A & B) (CIN => SUM) = (0.367, 0.568);
        ifnone (A => COUT) = (0.285, 0.697);
        ifnone (B => COUT) = (0.287, 0.699);
        ifnone (CIN => COUT) = (0.276, 0.660);
        ifnone (A => SUM) = (1.046, 1.099);
        ifnone (B => SUM) = (1.048, 1.075);
        ifnone (CIN => SUM) = (1.019, 1.070);
    endspecify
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
