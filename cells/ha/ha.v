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
        if (B) (A => COUT) = (0.175, 0.203);
        if (A) (B => COUT) = (0.168, 0.186);
        if (!B) (A => SUM) = (0.177, 0.335);
        if (B) (A => SUM) = (0.299, 0.257);
        if (!A) (B => SUM) = (0.167, 0.305);
        if (A) (B => SUM) = (0.286, 0.250);
        ifnone (A => COUT) = (0.175, 0.203);
        ifnone (B => COUT) = (0.168, 0.186);
        ifnone (A => SUM) = (0.299, 0.335);
        ifnone (B => SUM) = (0.286, 0.305);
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
        if (B) (A => COUT) = (0.175, 0.221);
        if (A) (B => COUT) = (0.167, 0.201);
        if (!B) (A => SUM) = (0.172, 0.373);
        if (B) (A => SUM) = (0.355, 0.310);
        if (!A) (B => SUM) = (0.163, 0.344);
        if (A) (B => SUM) = (0.341, 0.301);
        ifnone (A => COUT) = (0.175, 0.221);
        ifnone (B => COUT) = (0.167, 0.201);
        ifnone (A => SUM) = (0.355, 0.373);
        ifnone (B => SUM) = (0.341, 0.344);
    endspecify
endmodule
`endcelldefine
