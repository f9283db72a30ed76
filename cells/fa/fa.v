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
        if (!B & CIN) (A => COUT) = (0.201, 0.399);
        if (B & !CIN) (A => COUT) = (0.201, 0.399);
        if (!A & CIN) (B => COUT) = (0.194, 0.393);
        if (A & !CIN) (B => COUT) = (0.199, 0.352);
        if (!A & B) (CIN => COUT) = (0.189, 0.366);
        if (A & !B) (CIN => COUT) = (0.190, 0.343);
        if (!B & !CIN) (A => SUM) = (0.178, 0.481);
        if (!B & CIN) (A => SUM) = (0.515, 0.407);
        if (B & !CIN) (A => SUM) = (0.515, 0.389);
        if (B & CIN) (A => SUM) = (0.221, 0.351);
        if (!A & !CIN) (B => SUM) = (0.174, 0.462);
        if (!A & CIN) (B => SUM) = (0.509, 0.425);
        if (A & !CIN) (B => SUM) = (0.481, 0.385);
        if (A & CIN) (B => SUM) = (0.212, 0.317);
        if (!A & !B) (CIN => SUM) = (0.173, 0.448);
        if (!A & B) (CIN => SUM) = (0.484, 0.419);
        if (A & !B) (CIN => SUM) = (0.466, 0.394);
        if (A & B) (CIN => SUM) = (0.207, 0.281);
        ifnone (A => COUT) = (0.201, 0.399);
        ifnone (B => COUT) = (0.199, 0.393);
        ifnone (CIN => COUT) = (0.190, 0.366);
        ifnone (A => SUM) = (0.515, 0.481);
        ifnone (B => SUM) = (0.509, 0.462);
        ifnone (CIN => SUM) = (0.484, 0.448);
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
        if (!B & CIN) (A => COUT) = (0.202, 0.444);
        if (B & !CIN) (A => COUT) = (0.202, 0.444);
        if (!A & CIN) (B => COUT) = (0.192, 0.441);
        if (A & !CIN) (B => COUT) = (0.201, 0.400);
        if (!A & B) (CIN => COUT) = (0.190, 0.424);
        if (A & !B) (CIN => COUT) = (0.193, 0.398);
        if (!B & !CIN) (A => SUM) = (0.184, 0.578);
        if (!B & CIN) (A => SUM) = (0.641, 0.510);
        if (B & !CIN) (A => SUM) = (0.645, 0.488);
        if (B & CIN) (A => SUM) = (0.230, 0.402);
        if (!A & !CIN) (B => SUM) = (0.180, 0.559);
        if (!A & CIN) (B => SUM) = (0.637, 0.530);
        if (A & !CIN) (B => SUM) = (0.616, 0.487);
        if (A & CIN) (B => SUM) = (0.227, 0.378);
        if (!A & !B) (CIN => SUM) = (0.175, 0.547);
        if (!A & B) (CIN => SUM) = (0.626, 0.528);
        if (A & !B) (CIN => SUM) = (0.610, 0.501);
        if (A & B) (CIN => SUM) = (0.223, 0.339);
        ifnone (A => COUT) = (0.202, 0.444);
        ifnone (B => COUT) = (0.201, 0.441);
        ifnone (CIN => COUT) = (0.193, 0.424);
        ifnone (A => SUM) = (0.645, 0.578);
        ifnone (B => SUM) = (0.637, 0.559);
        ifnone (CIN => SUM) = (0.626, 0.547);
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
        if (!B & CIN) (A => COUT) = (0.235, 0.563);
        if (B & !CIN) (A => COUT) = (0.235, 0.563);
        if (!A & CIN) (B => COUT) = (0.222, 0.560);
        if (A & !CIN) (B => COUT) = (0.233, 0.517);
        if (!A & B) (CIN => COUT) = (0.220, 0.542);
        if (A & !B) (CIN => COUT) = (0.225, 0.515);
        if (!B & !CIN) (A => SUM) = (0.217, 0.762);
        if (!B & CIN) (A => SUM) = (0.891, 0.705);
        if (B & !CIN) (A => SUM) = (0.900, 0.683);
        if (B & CIN) (A => SUM) = (0.282, 0.527);
        if (!A & !CIN) (B => SUM) = (0.215, 0.752);
        if (!A & CIN) (B => SUM) = (0.887, 0.723);
        if (A & !CIN) (B => SUM) = (0.867, 0.680);
        if (A & CIN) (B => SUM) = (0.279, 0.503);
        if (!A & !B) (CIN => SUM) = (0.210, 0.746);
        if (!A & B) (CIN => SUM) = (0.877, 0.722);
        if (A & !B) (CIN => SUM) = (0.862, 0.695);
        if (A & B) (CIN => SUM) = (0.273, 0.462);
        ifnone (A => COUT) = (0.235, 0.563);
        ifnone (B => COUT) = (0.233, 0.560);
        ifnone (CIN => COUT) = (0.225, 0.542);
        ifnone (A => SUM) = (0.900, 0.762);
        ifnone (B => SUM) = (0.887, 0.752);
        ifnone (CIN => SUM) = (0.877, 0.746);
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
        if (!B & CIN) (A => COUT) = (0.214, 0.520);
        if (B & !CIN) (A => COUT) = (0.214, 0.520);
        if (!A & CIN) (B => COUT) = (0.204, 0.522);
        if (A & !CIN) (B => COUT) = (0.212, 0.477);
        if (!A & B) (CIN => COUT) = (0.202, 0.504);
        if (A & !B) (CIN => COUT) = (0.207, 0.478);
        if (!B & !CIN) (A => SUM) = (0.181, 0.688);
        if (!B & CIN) (A => SUM) = (0.714, 0.613);
        if (B & !CIN) (A => SUM) = (0.722, 0.592);
        if (B & CIN) (A => SUM) = (0.248, 0.482);
        if (!A & !CIN) (B => SUM) = (0.179, 0.681);
        if (!A & CIN) (B => SUM) = (0.716, 0.632);
        if (A & !CIN) (B => SUM) = (0.691, 0.589);
        if (A & CIN) (B => SUM) = (0.242, 0.454);
        if (!A & !B) (CIN => SUM) = (0.174, 0.668);
        if (!A & B) (CIN => SUM) = (0.706, 0.632);
        if (A & !B) (CIN => SUM) = (0.689, 0.606);
        if (A & B) (CIN => SUM) = (0.238, 0.415);
        ifnone (A => COUT) = (0.214, 0.520);
        ifnone (B => COUT) = (0.212, 0.522);
        ifnone (CIN => COUT) = (0.207, 0.504);
        ifnone (A => SUM) = (0.722, 0.688);
        ifnone (B => SUM) = (0.716, 0.681);
        ifnone (CIN => SUM) = (0.706, 0.668);
    endspecify
endmodule
`endcelldefine
