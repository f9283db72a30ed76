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
        if (!B & !C) (A => X) = (0.190, 0.467);
        if (!B & C) (A => X) = (0.377, 0.367);
        if (B & !C) (A => X) = (0.386, 0.355);
        if (B & C) (A => X) = (0.243, 0.337);
        if (!A & !C) (B => X) = (0.179, 0.442);
        if (!A & C) (B => X) = (0.382, 0.382);
        if (A & !C) (B => X) = (0.373, 0.360);
        if (A & C) (B => X) = (0.233, 0.308);
        if (!A & !B) (C => X) = (0.179, 0.434);
        if (!A & B) (C => X) = (0.360, 0.372);
        if (A & !B) (C => X) = (0.348, 0.358);
        if (A & B) (C => X) = (0.230, 0.279);
        ifnone (A => X) = (0.386, 0.467);
        ifnone (B => X) = (0.382, 0.442);
        ifnone (C => X) = (0.360, 0.434);
    endspecify
endmodule
`endcelldefine
