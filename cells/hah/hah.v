// anvil_sc_hd hah family -- functional model of the hardened half adder
// (the ha circuit with cross-coupled keeper pairs on n and x).
// COUT = A & B, SUM = A ^ B.  Pins as sky130_fd_sc_hd__ha.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__hah_1 (COUT, SUM, A, B);
    output COUT, SUM;
    input A, B;
    assign COUT = A & B;
    assign SUM = A ^ B;
    // path delays in ns: anvil_sc_hd__hah_1__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (B) (A => COUT) = (0.252, 0.227);
        if (A) (B => COUT) = (0.250, 0.218);
        if (!B) (A => SUM) = (0.230, 0.402);
        if (B) (A => SUM) = (0.392, 0.368);
        if (!A) (B => SUM) = (0.216, 0.386);
        if (A) (B => SUM) = (0.399, 0.366);
        ifnone (A => COUT) = (0.252, 0.227);
        ifnone (B => COUT) = (0.250, 0.218);
        ifnone (A => SUM) = (0.392, 0.402);
        ifnone (B => SUM) = (0.399, 0.386);
    endspecify
endmodule
`endcelldefine
