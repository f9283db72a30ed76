// anvil_tiny -- the small routed check of the foundation: a registered
// 3-bit ripple adder on anvil fa_1 cells, a majority vote on maj3_2 and a
// ccp_1 keeper on one carry net, between kit flops.  Every anvil cell is
// instantiated by hand so that placement and routing must reach its pins.
module anvil_tiny (
    input  wire       clk,
    input  wire [2:0] a,
    input  wire [2:0] b,
    input  wire       ci,
    output reg  [3:0] s,
    output reg        m
);
    reg  [2:0] ra, rb;
    reg        rci;
    wire [2:0] sum;
    wire [2:0] c;
    wire       maj;
    always @(posedge clk) begin
        ra <= a;
        rb <= b;
        rci <= ci;
        s <= {c[2], sum};
        m <= maj;
    end
    anvil_sc_hd__fa_1 u_fa0 (.A(ra[0]), .B(rb[0]), .CIN(rci),  .COUT(c[0]), .SUM(sum[0]));
    anvil_sc_hd__fa_1 u_fa1 (.A(ra[1]), .B(rb[1]), .CIN(c[0]), .COUT(c[1]), .SUM(sum[1]));
    anvil_sc_hd__fa_1 u_fa2 (.A(ra[2]), .B(rb[2]), .CIN(c[1]), .COUT(c[2]), .SUM(sum[2]));
    anvil_sc_hd__maj3_2 u_maj (.A(ra[2]), .B(rb[2]), .C(rci), .X(maj));
    (* keep *) anvil_sc_hd__ccp_1 u_ccp (.A(c[0]));
endmodule
