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
        if (!B & CIN) (A => COUT) = (0.282, 0.606);
        if (B & !CIN) (A => COUT) = (0.280, 0.589);
        if (!A & CIN) (B => COUT) = (0.270, 0.599);
        if (A & !CIN) (B => COUT) = (0.276, 0.539);
        if (!A & B) (CIN => COUT) = (0.266, 0.567);
        if (A & !B) (CIN => COUT) = (0.271, 0.540);
        if (!B & !CIN) (A => SUM) = (0.261, 0.991);
        if (!B & CIN) (A => SUM) = (0.957, 0.791);
        if (B & !CIN) (A => SUM) = (0.949, 0.763);
        if (B & CIN) (A => SUM) = (0.368, 0.596);
        if (!A & !CIN) (B => SUM) = (0.255, 0.977);
        if (!A & CIN) (B => SUM) = (0.948, 0.808);
        if (A & !CIN) (B => SUM) = (0.922, 0.759);
        if (A & CIN) (B => SUM) = (0.363, 0.568);
        if (!A & !B) (CIN => SUM) = (0.249, 0.957);
        if (!A & B) (CIN => SUM) = (0.926, 0.804);
        if (A & !B) (CIN => SUM) = (0.921, 0.778);
        if (A & B) (CIN => SUM) = (0.359, 0.527);
        ifnone (A => COUT) = (0.282, 0.606);
        ifnone (B => COUT) = (0.276, 0.599);
        ifnone (CIN => COUT) = (0.271, 0.567);
        ifnone (A => SUM) = (0.957, 0.991);
        ifnone (B => SUM) = (0.948, 0.977);
        ifnone (CIN => SUM) = (0.926, 0.957);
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
        if (!B & CIN) (A => COUT) = (0.285, 0.640);
        if (B & !CIN) (A => COUT) = (0.279, 0.612);
        if (!A & CIN) (B => COUT) = (0.270, 0.628);
        if (A & !CIN) (B => COUT) = (0.280, 0.567);
        if (!A & B) (CIN => COUT) = (0.263, 0.589);
        if (A & !B) (CIN => COUT) = (0.270, 0.560);
        if (!B & !CIN) (A => SUM) = (0.226, 0.951);
        if (!B & CIN) (A => SUM) = (1.032, 0.815);
        if (B & !CIN) (A => SUM) = (1.014, 0.779);
        if (B & CIN) (A => SUM) = (0.332, 0.560);
        if (!A & !CIN) (B => SUM) = (0.221, 0.941);
        if (!A & CIN) (B => SUM) = (1.018, 0.832);
        if (A & !CIN) (B => SUM) = (0.992, 0.779);
        if (A & CIN) (B => SUM) = (0.332, 0.539);
        if (!A & !B) (CIN => SUM) = (0.215, 0.928);
        if (!A & B) (CIN => SUM) = (0.990, 0.824);
        if (A & !B) (CIN => SUM) = (0.986, 0.797);
        if (A & B) (CIN => SUM) = (0.325, 0.492);
        ifnone (A => COUT) = (0.285, 0.640);
        ifnone (B => COUT) = (0.280, 0.628);
        ifnone (CIN => COUT) = (0.270, 0.589);
        ifnone (A => SUM) = (1.032, 0.951);
        ifnone (B => SUM) = (1.018, 0.941);
        ifnone (CIN => SUM) = (0.990, 0.928);
    endspecify
endmodule
`endcelldefine
