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
        if (B) (A => COUT) = (0.185, 0.204);
        if (A) (B => COUT) = (0.176, 0.184);
        if (!B) (A => SUM) = (0.178, 0.317);
        if (B) (A => SUM) = (0.301, 0.247);
        if (!A) (B => SUM) = (0.170, 0.291);
        if (A) (B => SUM) = (0.285, 0.238);
        ifnone (A => COUT) = (0.185, 0.204);
        ifnone (B => COUT) = (0.176, 0.184);
        ifnone (A => SUM) = (0.301, 0.317);
        ifnone (B => SUM) = (0.285, 0.291);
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
        if (B) (A => COUT) = (0.179, 0.216);
        if (A) (B => COUT) = (0.171, 0.197);
        if (!B) (A => SUM) = (0.172, 0.356);
        if (B) (A => SUM) = (0.350, 0.296);
        if (!A) (B => SUM) = (0.165, 0.333);
        if (A) (B => SUM) = (0.335, 0.288);
        ifnone (A => COUT) = (0.179, 0.216);
        ifnone (B => COUT) = (0.171, 0.197);
        ifnone (A => SUM) = (0.350, 0.356);
        ifnone (B => SUM) = (0.335, 0.333);
    endspecify
endmodule
`endcelldefine
