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
        if (!B & CIN) (A => COUT) = (0.300, 0.654);
        if (B & !CIN) (A => COUT) = (0.297, 0.634);
        if (!A & CIN) (B => COUT) = (0.292, 0.654);
        if (A & !CIN) (B => COUT) = (0.302, 0.600);
        if (!A & B) (CIN => COUT) = (0.281, 0.605);
        if (A & !B) (CIN => COUT) = (0.286, 0.578);
        if (!B & !CIN) (A => SUM) = (0.269, 1.030);
        if (!B & CIN) (A => SUM) = (0.980, 0.817);
        if (B & !CIN) (A => SUM) = (0.970, 0.788);
        if (B & CIN) (A => SUM) = (0.374, 0.616);
        if (!A & !CIN) (B => SUM) = (0.256, 0.999);
        if (!A & CIN) (B => SUM) = (0.980, 0.842);
        if (A & !CIN) (B => SUM) = (0.958, 0.793);
        if (A & CIN) (B => SUM) = (0.365, 0.581);
        if (!A & !B) (CIN => SUM) = (0.256, 0.993);
        if (!A & B) (CIN => SUM) = (0.940, 0.830);
        if (A & !B) (CIN => SUM) = (0.935, 0.801);
        if (A & B) (CIN => SUM) = (0.364, 0.545);
        ifnone (A => COUT) = (0.300, 0.654);
        ifnone (B => COUT) = (0.302, 0.654);
        ifnone (CIN => COUT) = (0.286, 0.605);
        ifnone (A => SUM) = (0.980, 1.030);
        ifnone (B => SUM) = (0.980, 0.999);
        ifnone (CIN => SUM) = (0.940, 0.993);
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
        if (!B & CIN) (A => COUT) = (0.278, 0.631);
        if (B & !CIN) (A => COUT) = (0.272, 0.604);
        if (!A & CIN) (B => COUT) = (0.271, 0.637);
        if (A & !CIN) (B => COUT) = (0.279, 0.575);
        if (!A & B) (CIN => COUT) = (0.262, 0.596);
        if (A & !B) (CIN => COUT) = (0.269, 0.566);
        if (!B & !CIN) (A => SUM) = (0.237, 0.995);
        if (!B & CIN) (A => SUM) = (0.995, 0.812);
        if (B & !CIN) (A => SUM) = (0.979, 0.777);
        if (B & CIN) (A => SUM) = (0.341, 0.584);
        if (!A & !CIN) (B => SUM) = (0.223, 0.965);
        if (!A & CIN) (B => SUM) = (1.000, 0.839);
        if (A & !CIN) (B => SUM) = (0.975, 0.785);
        if (A & CIN) (B => SUM) = (0.333, 0.549);
        if (!A & !B) (CIN => SUM) = (0.218, 0.945);
        if (!A & B) (CIN => SUM) = (0.971, 0.831);
        if (A & !B) (CIN => SUM) = (0.966, 0.802);
        if (A & B) (CIN => SUM) = (0.326, 0.502);
        ifnone (A => COUT) = (0.278, 0.631);
        ifnone (B => COUT) = (0.279, 0.637);
        ifnone (CIN => COUT) = (0.269, 0.596);
        ifnone (A => SUM) = (0.995, 0.995);
        ifnone (B => SUM) = (1.000, 0.965);
        ifnone (CIN => SUM) = (0.971, 0.945);
    endspecify
endmodule
`endcelldefine
