// anvil_sc_hd ha family -- functional models.
// COUT = A & B, SUM = A ^ B.  Pins as sky130_fd_sc_hd__ha.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__ha_1 (COUT, SUM, A, B);
    output COUT, SUM;
    input A, B;
    assign COUT = A & B;
    assign SUM = A ^ B;
    // path delays in ns: anvil_sc_hd__ha_1__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (B) (A => COUT) = (0.173, 0.201);
        if (A) (B => COUT) = (0.167, 0.184);
        if (!B) (A => SUM) = (0.172, 0.323);
        if (B) (A => SUM) = (0.293, 0.249);
        if (!A) (B => SUM) = (0.165, 0.302);
        if (A) (B => SUM) = (0.279, 0.241);
        ifnone (A => COUT) = (0.173, 0.201);
        ifnone (B => COUT) = (0.167, 0.184);
        ifnone (A => SUM) = (0.293, 0.323);
        ifnone (B => SUM) = (0.279, 0.302);
    endspecify
endmodule
`endcelldefine
`celldefine
module anvil_sc_hd__ha_2 (COUT, SUM, A, B);
    output COUT, SUM;
    input A, B;
    assign COUT = A & B;
    assign SUM = A ^ B;
    // path delays in ns: anvil_sc_hd__ha_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (B) (A => COUT) = (0.171, 0.215);
        if (A) (B => COUT) = (0.164, 0.198);
        if (!B) (A => SUM) = (0.171, 0.370);
        if (B) (A => SUM) = (0.347, 0.302);
        if (!A) (B => SUM) = (0.164, 0.347);
        if (A) (B => SUM) = (0.334, 0.295);
        ifnone (A => COUT) = (0.171, 0.215);
        ifnone (B => COUT) = (0.164, 0.198);
        ifnone (A => SUM) = (0.347, 0.370);
        ifnone (B => SUM) = (0.334, 0.347);
    endspecify
endmodule
`endcelldefine
