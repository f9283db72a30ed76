// anvil_sc_hd ccp family -- functional model.
// A cross-coupled inverter pair on net A: it keeps the value the net's
// driver sets and has no logic function; the model is a load on A.
`timescale 1ns / 1ps
`celldefine
module anvil_sc_hd__ccp_1 (A);
    input A;
endmodule
`endcelldefine
