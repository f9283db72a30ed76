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
        if (!B & !C) (A => X) = (0.187, 0.458);
        if (!B & C) (A => X) = (0.373, 0.362);
        if (B & !C) (A => X) = (0.379, 0.348);
        if (B & C) (A => X) = (0.237, 0.329);
        if (!A & !C) (B => X) = (0.177, 0.436);
        if (!A & C) (B => X) = (0.376, 0.375);
        if (A & !C) (B => X) = (0.366, 0.352);
        if (A & C) (B => X) = (0.227, 0.300);
        if (!A & !B) (C => X) = (0.176, 0.426);
        if (!A & B) (C => X) = (0.360, 0.369);
        if (A & !B) (C => X) = (0.347, 0.354);
        if (A & B) (C => X) = (0.226, 0.273);
        ifnone (A => X) = (0.379, 0.458);
        ifnone (B => X) = (0.376, 0.436);
        ifnone (C => X) = (0.360, 0.426);
    endspecify
endmodule
`endcelldefine
