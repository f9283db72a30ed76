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
        if (!B & CIN) (A => COUT) = (0.203, 0.382);
        if (B & !CIN) (A => COUT) = (0.200, 0.365);
        if (!A & CIN) (B => COUT) = (0.203, 0.392);
        if (A & !CIN) (B => COUT) = (0.204, 0.339);
        if (!A & B) (CIN => COUT) = (0.202, 0.371);
        if (A & !B) (CIN => COUT) = (0.203, 0.346);
        if (!B & !CIN) (A => SUM) = (0.191, 0.485);
        if (!B & CIN) (A => SUM) = (0.504, 0.394);
        if (B & !CIN) (A => SUM) = (0.491, 0.371);
        if (B & CIN) (A => SUM) = (0.226, 0.344);
        if (!A & !CIN) (B => SUM) = (0.180, 0.452);
        if (!A & CIN) (B => SUM) = (0.513, 0.419);
        if (A & !CIN) (B => SUM) = (0.473, 0.374);
        if (A & CIN) (B => SUM) = (0.218, 0.309);
        if (!A & !B) (CIN => SUM) = (0.177, 0.441);
        if (!A & B) (CIN => SUM) = (0.495, 0.418);
        if (A & !B) (CIN => SUM) = (0.475, 0.393);
        if (A & B) (CIN => SUM) = (0.213, 0.272);
        ifnone (A => COUT) = (0.203, 0.382);
        ifnone (B => COUT) = (0.204, 0.392);
        ifnone (CIN => COUT) = (0.203, 0.371);
        ifnone (A => SUM) = (0.504, 0.485);
        ifnone (B => SUM) = (0.513, 0.452);
        ifnone (CIN => SUM) = (0.495, 0.441);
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
        if (!B & CIN) (A => COUT) = (0.203, 0.423);
        if (B & !CIN) (A => COUT) = (0.203, 0.423);
        if (!A & CIN) (B => COUT) = (0.201, 0.445);
        if (A & !CIN) (B => COUT) = (0.210, 0.404);
        if (!A & B) (CIN => COUT) = (0.195, 0.417);
        if (A & !B) (CIN => COUT) = (0.198, 0.391);
        if (!B & !CIN) (A => SUM) = (0.191, 0.562);
        if (!B & CIN) (A => SUM) = (0.628, 0.500);
        if (B & !CIN) (A => SUM) = (0.635, 0.479);
        if (B & CIN) (A => SUM) = (0.238, 0.401);
        if (!A & !CIN) (B => SUM) = (0.181, 0.543);
        if (!A & CIN) (B => SUM) = (0.650, 0.529);
        if (A & !CIN) (B => SUM) = (0.629, 0.486);
        if (A & CIN) (B => SUM) = (0.230, 0.366);
        if (!A & !B) (CIN => SUM) = (0.182, 0.541);
        if (!A & B) (CIN => SUM) = (0.626, 0.522);
        if (A & !B) (CIN => SUM) = (0.610, 0.496);
        if (A & B) (CIN => SUM) = (0.228, 0.333);
        ifnone (A => COUT) = (0.203, 0.423);
        ifnone (B => COUT) = (0.210, 0.445);
        ifnone (CIN => COUT) = (0.198, 0.417);
        ifnone (A => SUM) = (0.635, 0.562);
        ifnone (B => SUM) = (0.650, 0.543);
        ifnone (CIN => SUM) = (0.626, 0.541);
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
        if (!B & CIN) (A => COUT) = (0.230, 0.535);
        if (B & !CIN) (A => COUT) = (0.230, 0.535);
        if (!A & CIN) (B => COUT) = (0.220, 0.530);
        if (A & !CIN) (B => COUT) = (0.228, 0.485);
        if (!A & B) (CIN => COUT) = (0.220, 0.519);
        if (A & !B) (CIN => COUT) = (0.224, 0.493);
        if (!B & !CIN) (A => SUM) = (0.213, 0.722);
        if (!B & CIN) (A => SUM) = (0.851, 0.657);
        if (B & !CIN) (A => SUM) = (0.853, 0.633);
        if (B & CIN) (A => SUM) = (0.275, 0.494);
        if (!A & !CIN) (B => SUM) = (0.207, 0.698);
        if (!A & CIN) (B => SUM) = (0.845, 0.675);
        if (A & !CIN) (B => SUM) = (0.822, 0.631);
        if (A & CIN) (B => SUM) = (0.269, 0.467);
        if (!A & !B) (CIN => SUM) = (0.202, 0.694);
        if (!A & B) (CIN => SUM) = (0.840, 0.676);
        if (A & !B) (CIN => SUM) = (0.826, 0.650);
        if (A & B) (CIN => SUM) = (0.269, 0.434);
        ifnone (A => COUT) = (0.230, 0.535);
        ifnone (B => COUT) = (0.228, 0.530);
        ifnone (CIN => COUT) = (0.224, 0.519);
        ifnone (A => SUM) = (0.853, 0.722);
        ifnone (B => SUM) = (0.845, 0.698);
        ifnone (CIN => SUM) = (0.840, 0.694);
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
        if (!B & CIN) (A => COUT) = (0.192, 0.389);
        if (B & !CIN) (A => COUT) = (0.192, 0.389);
        if (!A & CIN) (B => COUT) = (0.191, 0.409);
        if (A & !CIN) (B => COUT) = (0.198, 0.365);
        if (!A & B) (CIN => COUT) = (0.185, 0.378);
        if (A & !B) (CIN => COUT) = (0.188, 0.352);
        if (!B & !CIN) (A => SUM) = (0.167, 0.502);
        if (!B & CIN) (A => SUM) = (0.551, 0.456);
        if (B & !CIN) (A => SUM) = (0.553, 0.433);
        if (B & CIN) (A => SUM) = (0.223, 0.362);
        if (!A & !CIN) (B => SUM) = (0.159, 0.483);
        if (!A & CIN) (B => SUM) = (0.571, 0.484);
        if (A & !CIN) (B => SUM) = (0.543, 0.439);
        if (A & CIN) (B => SUM) = (0.214, 0.328);
        if (!A & !B) (CIN => SUM) = (0.160, 0.482);
        if (!A & B) (CIN => SUM) = (0.544, 0.477);
        if (A & !B) (CIN => SUM) = (0.526, 0.452);
        if (A & B) (CIN => SUM) = (0.213, 0.297);
        ifnone (A => COUT) = (0.192, 0.389);
        ifnone (B => COUT) = (0.198, 0.409);
        ifnone (CIN => COUT) = (0.188, 0.378);
        ifnone (A => SUM) = (0.553, 0.502);
        ifnone (B => SUM) = (0.571, 0.484);
        ifnone (CIN => SUM) = (0.544, 0.482);
    endspecify
endmodule
`endcelldefine
