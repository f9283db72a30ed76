// anvil_sc_hd fa family -- functional models.
// COUT = MAJ(A, B, CIN), SUM = A ^ B ^ CIN.  Pins as sky130_fd_sc_hd__fa.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__fa_1 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
    // path delays in ns: anvil_sc_hd__fa_1__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.208, 0.339);
        if (B & !CIN) (A => COUT) = (0.203, 0.324);
        if (!A & CIN) (B => COUT) = (0.199, 0.332);
        if (A & !CIN) (B => COUT) = (0.204, 0.297);
        if (!A & B) (CIN => COUT) = (0.197, 0.313);
        if (A & !B) (CIN => COUT) = (0.200, 0.298);
        if (!B & !CIN) (A => SUM) = (0.185, 0.399);
        if (!B & CIN) (A => SUM) = (0.454, 0.366);
        if (B & !CIN) (A => SUM) = (0.446, 0.350);
        if (B & CIN) (A => SUM) = (0.225, 0.289);
        if (!A & !CIN) (B => SUM) = (0.176, 0.376);
        if (!A & CIN) (B => SUM) = (0.446, 0.377);
        if (A & !CIN) (B => SUM) = (0.428, 0.350);
        if (A & CIN) (B => SUM) = (0.218, 0.265);
        if (!A & !B) (CIN => SUM) = (0.172, 0.361);
        if (!A & B) (CIN => SUM) = (0.432, 0.374);
        if (A & !B) (CIN => SUM) = (0.422, 0.358);
        if (A & B) (CIN => SUM) = (0.215, 0.238);
        ifnone (A => COUT) = (0.208, 0.339);
        ifnone (B => COUT) = (0.204, 0.332);
        ifnone (CIN => COUT) = (0.200, 0.313);
        ifnone (A => SUM) = (0.454, 0.399);
        ifnone (B => SUM) = (0.446, 0.377);
        ifnone (CIN => SUM) = (0.432, 0.374);
    endspecify
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__fa_2 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
    // path delays in ns: anvil_sc_hd__fa_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.211, 0.378);
        if (B & !CIN) (A => COUT) = (0.208, 0.366);
        if (!A & CIN) (B => COUT) = (0.200, 0.369);
        if (A & !CIN) (B => COUT) = (0.205, 0.326);
        if (!A & B) (CIN => COUT) = (0.197, 0.350);
        if (A & !B) (CIN => COUT) = (0.203, 0.333);
        if (!B & !CIN) (A => SUM) = (0.184, 0.453);
        if (!B & CIN) (A => SUM) = (0.567, 0.458);
        if (B & !CIN) (A => SUM) = (0.563, 0.439);
        if (B & CIN) (A => SUM) = (0.232, 0.322);
        if (!A & !CIN) (B => SUM) = (0.185, 0.455);
        if (!A & CIN) (B => SUM) = (0.557, 0.467);
        if (A & !CIN) (B => SUM) = (0.536, 0.434);
        if (A & CIN) (B => SUM) = (0.232, 0.309);
        if (!A & !B) (CIN => SUM) = (0.177, 0.434);
        if (!A & B) (CIN => SUM) = (0.545, 0.465);
        if (A & !B) (CIN => SUM) = (0.537, 0.448);
        if (A & B) (CIN => SUM) = (0.229, 0.279);
        ifnone (A => COUT) = (0.211, 0.378);
        ifnone (B => COUT) = (0.205, 0.369);
        ifnone (CIN => COUT) = (0.203, 0.350);
        ifnone (A => SUM) = (0.567, 0.458);
        ifnone (B => SUM) = (0.557, 0.467);
        ifnone (CIN => SUM) = (0.545, 0.465);
    endspecify
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__fa_4 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
    // path delays in ns: anvil_sc_hd__fa_4__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.232, 0.442);
        if (B & !CIN) (A => COUT) = (0.234, 0.441);
        if (!A & CIN) (B => COUT) = (0.225, 0.446);
        if (A & !CIN) (B => COUT) = (0.238, 0.415);
        if (!A & B) (CIN => COUT) = (0.226, 0.440);
        if (A & !B) (CIN => COUT) = (0.233, 0.421);
        if (!B & !CIN) (A => SUM) = (0.226, 0.611);
        if (!B & CIN) (A => SUM) = (0.738, 0.602);
        if (B & !CIN) (A => SUM) = (0.748, 0.587);
        if (B & CIN) (A => SUM) = (0.291, 0.428);
        if (!A & !CIN) (B => SUM) = (0.216, 0.591);
        if (!A & CIN) (B => SUM) = (0.742, 0.617);
        if (A & !CIN) (B => SUM) = (0.739, 0.591);
        if (A & CIN) (B => SUM) = (0.282, 0.399);
        if (!A & !B) (CIN => SUM) = (0.209, 0.584);
        if (!A & B) (CIN => SUM) = (0.745, 0.619);
        if (A & !B) (CIN => SUM) = (0.740, 0.602);
        if (A & B) (CIN => SUM) = (0.282, 0.371);
        ifnone (A => COUT) = (0.234, 0.442);
        ifnone (B => COUT) = (0.238, 0.446);
        ifnone (CIN => COUT) = (0.233, 0.440);
        ifnone (A => SUM) = (0.748, 0.611);
        ifnone (B => SUM) = (0.742, 0.617);
        ifnone (CIN => SUM) = (0.745, 0.619);
    endspecify
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__falvt_2 (COUT, SUM, A, B, CIN);
    output COUT, SUM;
    input A, B, CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM = A ^ B ^ CIN;
    // path delays in ns: anvil_sc_hd__falvt_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & CIN) (A => COUT) = (0.232, 0.456);
        if (B & !CIN) (A => COUT) = (0.231, 0.446);
        if (!A & CIN) (B => COUT) = (0.217, 0.442);
        if (A & !CIN) (B => COUT) = (0.225, 0.400);
        if (!A & B) (CIN => COUT) = (0.214, 0.423);
        if (A & !B) (CIN => COUT) = (0.221, 0.403);
        if (!B & !CIN) (A => SUM) = (0.186, 0.552);
        if (!B & CIN) (A => SUM) = (0.653, 0.567);
        if (B & !CIN) (A => SUM) = (0.654, 0.547);
        if (B & CIN) (A => SUM) = (0.256, 0.391);
        if (!A & !CIN) (B => SUM) = (0.185, 0.548);
        if (!A & CIN) (B => SUM) = (0.638, 0.574);
        if (A & !CIN) (B => SUM) = (0.621, 0.541);
        if (A & CIN) (B => SUM) = (0.253, 0.375);
        if (!A & !B) (CIN => SUM) = (0.180, 0.540);
        if (!A & B) (CIN => SUM) = (0.629, 0.571);
        if (A & !B) (CIN => SUM) = (0.620, 0.554);
        if (A & B) (CIN => SUM) = (0.251, 0.343);
        ifnone (A => COUT) = (0.232, 0.456);
        ifnone (B => COUT) = (0.225, 0.442);
        ifnone (CIN => COUT) = (0.221, 0.423);
        ifnone (A => SUM) = (0.654, 0.567);
        ifnone (B => SUM) = (0.638, 0.574);
        ifnone (CIN => SUM) = (0.629, 0.571);
    endspecify
endmodule
`endcelldefine
