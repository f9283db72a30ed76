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
        if (!B & CIN) (A => COUT) = (0.201, 0.404);
        if (B & !CIN) (A => COUT) = (0.198, 0.386);
        if (!A & CIN) (B => COUT) = (0.196, 0.400);
        if (A & !CIN) (B => COUT) = (0.196, 0.347);
        if (!A & B) (CIN => COUT) = (0.189, 0.362);
        if (A & !B) (CIN => COUT) = (0.190, 0.339);
        if (!B & !CIN) (A => SUM) = (0.175, 0.471);
        if (!B & CIN) (A => SUM) = (0.516, 0.403);
        if (B & !CIN) (A => SUM) = (0.503, 0.379);
        if (B & CIN) (A => SUM) = (0.216, 0.342);
        if (!A & !CIN) (B => SUM) = (0.171, 0.457);
        if (!A & CIN) (B => SUM) = (0.512, 0.423);
        if (A & !CIN) (B => SUM) = (0.472, 0.378);
        if (A & CIN) (B => SUM) = (0.209, 0.312);
        if (!A & !B) (CIN => SUM) = (0.172, 0.451);
        if (!A & B) (CIN => SUM) = (0.477, 0.415);
        if (A & !B) (CIN => SUM) = (0.457, 0.389);
        if (A & B) (CIN => SUM) = (0.204, 0.275);
        ifnone (A => COUT) = (0.201, 0.404);
        ifnone (B => COUT) = (0.196, 0.400);
        ifnone (CIN => COUT) = (0.190, 0.362);
        ifnone (A => SUM) = (0.516, 0.471);
        ifnone (B => SUM) = (0.512, 0.457);
        ifnone (CIN => SUM) = (0.477, 0.451);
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
        if (!B & CIN) (A => COUT) = (0.206, 0.461);
        if (B & !CIN) (A => COUT) = (0.207, 0.455);
        if (!A & CIN) (B => COUT) = (0.198, 0.457);
        if (A & !CIN) (B => COUT) = (0.205, 0.414);
        if (!A & B) (CIN => COUT) = (0.196, 0.439);
        if (A & !B) (CIN => COUT) = (0.199, 0.414);
        if (!B & !CIN) (A => SUM) = (0.181, 0.572);
        if (!B & CIN) (A => SUM) = (0.656, 0.512);
        if (B & !CIN) (A => SUM) = (0.658, 0.490);
        if (B & CIN) (A => SUM) = (0.228, 0.398);
        if (!A & !CIN) (B => SUM) = (0.175, 0.550);
        if (!A & CIN) (B => SUM) = (0.652, 0.532);
        if (A & !CIN) (B => SUM) = (0.629, 0.489);
        if (A & CIN) (B => SUM) = (0.223, 0.371);
        if (!A & !B) (CIN => SUM) = (0.171, 0.539);
        if (!A & B) (CIN => SUM) = (0.640, 0.530);
        if (A & !B) (CIN => SUM) = (0.625, 0.504);
        if (A & B) (CIN => SUM) = (0.222, 0.337);
        ifnone (A => COUT) = (0.207, 0.461);
        ifnone (B => COUT) = (0.205, 0.457);
        ifnone (CIN => COUT) = (0.199, 0.439);
        ifnone (A => SUM) = (0.658, 0.572);
        ifnone (B => SUM) = (0.652, 0.550);
        ifnone (CIN => SUM) = (0.640, 0.539);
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
        if (!B & CIN) (A => COUT) = (0.230, 0.559);
        if (B & !CIN) (A => COUT) = (0.226, 0.541);
        if (!A & CIN) (B => COUT) = (0.223, 0.564);
        if (A & !CIN) (B => COUT) = (0.228, 0.508);
        if (!A & B) (CIN => COUT) = (0.226, 0.554);
        if (A & !B) (CIN => COUT) = (0.231, 0.528);
        if (!B & !CIN) (A => SUM) = (0.218, 0.759);
        if (!B & CIN) (A => SUM) = (0.884, 0.696);
        if (B & !CIN) (A => SUM) = (0.874, 0.667);
        if (B & CIN) (A => SUM) = (0.278, 0.521);
        if (!A & !CIN) (B => SUM) = (0.211, 0.739);
        if (!A & CIN) (B => SUM) = (0.888, 0.717);
        if (A & !CIN) (B => SUM) = (0.853, 0.669);
        if (A & CIN) (B => SUM) = (0.274, 0.495);
        if (!A & !B) (CIN => SUM) = (0.202, 0.730);
        if (!A & B) (CIN => SUM) = (0.885, 0.721);
        if (A & !B) (CIN => SUM) = (0.871, 0.695);
        if (A & B) (CIN => SUM) = (0.269, 0.453);
        ifnone (A => COUT) = (0.230, 0.559);
        ifnone (B => COUT) = (0.228, 0.564);
        ifnone (CIN => COUT) = (0.231, 0.554);
        ifnone (A => SUM) = (0.884, 0.759);
        ifnone (B => SUM) = (0.888, 0.739);
        ifnone (CIN => SUM) = (0.885, 0.730);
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
        if (!B & CIN) (A => COUT) = (0.211, 0.522);
        if (B & !CIN) (A => COUT) = (0.213, 0.518);
        if (!A & CIN) (B => COUT) = (0.199, 0.508);
        if (A & !CIN) (B => COUT) = (0.209, 0.468);
        if (!A & B) (CIN => COUT) = (0.197, 0.491);
        if (A & !B) (CIN => COUT) = (0.202, 0.465);
        if (!B & !CIN) (A => SUM) = (0.179, 0.679);
        if (!B & CIN) (A => SUM) = (0.718, 0.616);
        if (B & !CIN) (A => SUM) = (0.722, 0.592);
        if (B & CIN) (A => SUM) = (0.242, 0.471);
        if (!A & !CIN) (B => SUM) = (0.179, 0.673);
        if (!A & CIN) (B => SUM) = (0.703, 0.629);
        if (A & !CIN) (B => SUM) = (0.682, 0.588);
        if (A & CIN) (B => SUM) = (0.242, 0.456);
        if (!A & !B) (CIN => SUM) = (0.175, 0.664);
        if (!A & B) (CIN => SUM) = (0.694, 0.629);
        if (A & !B) (CIN => SUM) = (0.677, 0.603);
        if (A & B) (CIN => SUM) = (0.235, 0.412);
        ifnone (A => COUT) = (0.213, 0.522);
        ifnone (B => COUT) = (0.209, 0.508);
        ifnone (CIN => COUT) = (0.202, 0.491);
        ifnone (A => SUM) = (0.722, 0.679);
        ifnone (B => SUM) = (0.703, 0.673);
        ifnone (CIN => SUM) = (0.694, 0.664);
    endspecify
endmodule
`endcelldefine
