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
        if (!B & CIN) (A => COUT) = (0.229, 0.552);
        if (B & !CIN) (A => COUT) = (0.229, 0.552);
        if (!A & CIN) (B => COUT) = (0.225, 0.567);
        if (A & !CIN) (B => COUT) = (0.234, 0.524);
        if (!A & B) (CIN => COUT) = (0.216, 0.529);
        if (A & !B) (CIN => COUT) = (0.220, 0.503);
        if (!B & !CIN) (A => SUM) = (0.217, 0.754);
        if (!B & CIN) (A => SUM) = (0.878, 0.697);
        if (B & !CIN) (A => SUM) = (0.883, 0.674);
        if (B & CIN) (A => SUM) = (0.278, 0.521);
        if (!A & !CIN) (B => SUM) = (0.208, 0.735);
        if (!A & CIN) (B => SUM) = (0.892, 0.722);
        if (A & !CIN) (B => SUM) = (0.872, 0.679);
        if (A & CIN) (B => SUM) = (0.272, 0.489);
        if (!A & !B) (CIN => SUM) = (0.209, 0.734);
        if (!A & B) (CIN => SUM) = (0.860, 0.713);
        if (A & !B) (CIN => SUM) = (0.846, 0.686);
        if (A & B) (CIN => SUM) = (0.271, 0.459);
        ifnone (A => COUT) = (0.229, 0.552);
        ifnone (B => COUT) = (0.234, 0.567);
        ifnone (CIN => COUT) = (0.220, 0.529);
        ifnone (A => SUM) = (0.883, 0.754);
        ifnone (B => SUM) = (0.892, 0.735);
        ifnone (CIN => SUM) = (0.860, 0.734);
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
        if (!B & CIN) (A => COUT) = (0.202, 0.421);
        if (B & !CIN) (A => COUT) = (0.198, 0.402);
        if (!A & CIN) (B => COUT) = (0.191, 0.407);
        if (A & !CIN) (B => COUT) = (0.192, 0.346);
        if (!A & B) (CIN => COUT) = (0.188, 0.380);
        if (A & !B) (CIN => COUT) = (0.190, 0.354);
        if (!B & !CIN) (A => SUM) = (0.163, 0.503);
        if (!B & CIN) (A => SUM) = (0.604, 0.476);
        if (B & !CIN) (A => SUM) = (0.590, 0.446);
        if (B & CIN) (A => SUM) = (0.222, 0.356);
        if (!A & !CIN) (B => SUM) = (0.166, 0.506);
        if (!A & CIN) (B => SUM) = (0.590, 0.491);
        if (A & !CIN) (B => SUM) = (0.543, 0.439);
        if (A & CIN) (B => SUM) = (0.221, 0.339);
        if (!A & !B) (CIN => SUM) = (0.160, 0.490);
        if (!A & B) (CIN => SUM) = (0.566, 0.488);
        if (A & !B) (CIN => SUM) = (0.547, 0.463);
        if (A & B) (CIN => SUM) = (0.217, 0.300);
        ifnone (A => COUT) = (0.202, 0.421);
        ifnone (B => COUT) = (0.192, 0.407);
        ifnone (CIN => COUT) = (0.190, 0.380);
        ifnone (A => SUM) = (0.604, 0.503);
        ifnone (B => SUM) = (0.590, 0.506);
        ifnone (CIN => SUM) = (0.566, 0.490);
    endspecify
endmodule
`endcelldefine
