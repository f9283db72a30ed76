// anvil_sc_hd xor3 family -- functional model.
// X = A ^ B ^ C.  Pins as sky130_fd_sc_hd__xor3.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__xor3_2 (X, A, B, C);
    output X;
    input A, B, C;
    assign X = A ^ B ^ C;
    // path delays in ns: anvil_sc_hd__xor3_2__tt_025C_1v80.lib at a slew of 0.0531329 ns
    // and a load of 0.0088477 pF; written by char/specify.tcl (make verilog)
    specify
        if (!B & !C) (A => X) = (0.187, 0.442);
        if (!B & C) (A => X) = (0.375, 0.349);
        if (B & !C) (A => X) = (0.372, 0.332);
        if (B & C) (A => X) = (0.233, 0.311);
        if (!A & !C) (B => X) = (0.178, 0.416);
        if (!A & C) (B => X) = (0.372, 0.360);
        if (A & !C) (B => X) = (0.356, 0.335);
        if (A & C) (B => X) = (0.226, 0.287);
        if (!A & !B) (C => X) = (0.174, 0.404);
        if (!A & B) (C => X) = (0.356, 0.356);
        if (A & !B) (C => X) = (0.342, 0.341);
        if (A & B) (C => X) = (0.224, 0.259);
        ifnone (A => X) = (0.375, 0.442);
        ifnone (B => X) = (0.372, 0.416);
        ifnone (C => X) = (0.356, 0.404);
    endspecify
endmodule
`endcelldefine
