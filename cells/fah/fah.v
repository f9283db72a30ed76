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
        if (!B & CIN) (A => COUT) = (0.293, 0.639);
        if (B & !CIN) (A => COUT) = (0.291, 0.623);
        if (!A & CIN) (B => COUT) = (0.284, 0.636);
        if (A & !CIN) (B => COUT) = (0.292, 0.582);
        if (!A & B) (CIN => COUT) = (0.280, 0.605);
        if (A & !B) (CIN => COUT) = (0.285, 0.578);
        if (!B & !CIN) (A => SUM) = (0.266, 1.013);
        if (!B & CIN) (A => SUM) = (0.961, 0.806);
        if (B & !CIN) (A => SUM) = (0.954, 0.780);
        if (B & CIN) (A => SUM) = (0.371, 0.612);
        if (!A & !CIN) (B => SUM) = (0.258, 0.994);
        if (!A & CIN) (B => SUM) = (0.957, 0.826);
        if (A & !CIN) (B => SUM) = (0.936, 0.780);
        if (A & CIN) (B => SUM) = (0.366, 0.584);
        if (!A & !B) (CIN => SUM) = (0.251, 0.976);
        if (!A & B) (CIN => SUM) = (0.936, 0.823);
        if (A & !B) (CIN => SUM) = (0.931, 0.796);
        if (A & B) (CIN => SUM) = (0.361, 0.542);
        ifnone (A => COUT) = (0.293, 0.639);
        ifnone (B => COUT) = (0.292, 0.636);
        ifnone (CIN => COUT) = (0.285, 0.605);
        ifnone (A => SUM) = (0.961, 1.013);
        ifnone (B => SUM) = (0.957, 0.994);
        ifnone (CIN => SUM) = (0.936, 0.976);
    endspecify
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__fah_2 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
    // path delays in ns: anvil_sc_hd__fah_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.278, 0.632);
        if (B & !CIN) (A => COUT) = (0.275, 0.613);
        if (!A & CIN) (B => COUT) = (0.262, 0.617);
        if (A & !CIN) (B => COUT) = (0.268, 0.553);
        if (!A & B) (CIN => COUT) = (0.256, 0.584);
        if (A & !B) (CIN => COUT) = (0.263, 0.555);
        if (!B & !CIN) (A => SUM) = (0.251, 1.061);
        if (!B & CIN) (A => SUM) = (1.015, 0.836);
        if (B & !CIN) (A => SUM) = (1.007, 0.805);
        if (B & CIN) (A => SUM) = (0.371, 0.627);
        if (!A & !CIN) (B => SUM) = (0.239, 1.017);
        if (!A & CIN) (B => SUM) = (0.999, 0.850);
        if (A & !CIN) (B => SUM) = (0.970, 0.799);
        if (A & CIN) (B => SUM) = (0.349, 0.574);
        if (!A & !B) (CIN => SUM) = (0.229, 0.987);
        if (!A & B) (CIN => SUM) = (0.977, 0.846);
        if (A & !B) (CIN => SUM) = (0.973, 0.819);
        if (A & B) (CIN => SUM) = (0.343, 0.528);
        ifnone (A => COUT) = (0.278, 0.632);
        ifnone (B => COUT) = (0.268, 0.617);
        ifnone (CIN => COUT) = (0.263, 0.584);
        ifnone (A => SUM) = (1.015, 1.061);
        ifnone (B => SUM) = (0.999, 1.017);
        ifnone (CIN => SUM) = (0.977, 0.987);
    endspecify
endmodule
`endcelldefine
