// anvil_tiny -- the README's ORFS recipe in make test: every cell of the
// release between kit flops, through OpenROAD-flow-scripts synthesis and
// floorplan (checks/orfs_recipe.tcl).  Inputs and outputs are
// registered (two clocks from input pins to output pins).
//   sa = a + b + ci      ripple of fa_1, fa_2, fa_4, falvt_2
//   sb = c + d           hah_1, fah_1, fah_2, fah_1 (hardened ripple)
//   z                    two chained 4:2 compressors (cmp42_1 -> cmp42_2) on
//                        the low two bits of a, b, c, d with ci: their sum
//                        of weights is a[1:0]+b[1:0]+c[1:0]+d[1:0]+ci
//   m, x                 maj3_2 and xor3_2 of a[2], b[2], c[2]
//   h                    ha_1 (a[3], d[3]) and ha_2 (b[3], c[3])
//   y = a + b + c        written as an expression: Yosys `extract_fa` and the
//                        project's techmap (block/adder_map.v, ORFS
//                        ADDER_MAP_FILE) turn it into fa_1 and ha_1 cells
// A ccp_1 keeper hangs on the carry between the compressors.
module anvil_tiny (
    input  wire       clk,
    input  wire [3:0] a, b, c, d,
    input  wire       ci,
    output reg  [4:0] sa, sb,
    output reg  [4:0] z,
    output reg        m, x,
    output reg  [3:0] h,
    output reg  [5:0] y
);
    reg  [3:0] ra, rb, rc, rd;
    reg        rci;
    wire [3:0] ka, kb;          // ripple carries
    wire [3:0] wa, wb;          // ripple sums
    wire       s0, c0, k0, s1, c1, k1;
    wire       wm, wx;
    wire [3:0] wh;
    always @(posedge clk) begin
        ra <= a; rb <= b; rc <= c; rd <= d; rci <= ci;
        sa <= {ka[3], wa};
        sb <= {kb[3], wb};
        z  <= {k1, c1, s1, c0, s0};
        m  <= wm;
        x  <= wx;
        h  <= wh;
        y  <= ra + rb + rc;
    end
    anvil_sc_hd__fa_1    u_a0 (.A(ra[0]), .B(rb[0]), .CIN(rci),   .COUT(ka[0]), .SUM(wa[0]));
    anvil_sc_hd__fa_2    u_a1 (.A(ra[1]), .B(rb[1]), .CIN(ka[0]), .COUT(ka[1]), .SUM(wa[1]));
    anvil_sc_hd__fa_4    u_a2 (.A(ra[2]), .B(rb[2]), .CIN(ka[1]), .COUT(ka[2]), .SUM(wa[2]));
    anvil_sc_hd__falvt_2 u_a3 (.A(ra[3]), .B(rb[3]), .CIN(ka[2]), .COUT(ka[3]), .SUM(wa[3]));
    anvil_sc_hd__hah_1   u_b0 (.A(rc[0]), .B(rd[0]),              .COUT(kb[0]), .SUM(wb[0]));
    anvil_sc_hd__fah_1   u_b1 (.A(rc[1]), .B(rd[1]), .CIN(kb[0]), .COUT(kb[1]), .SUM(wb[1]));
    anvil_sc_hd__fah_2   u_b2 (.A(rc[2]), .B(rd[2]), .CIN(kb[1]), .COUT(kb[2]), .SUM(wb[2]));
    anvil_sc_hd__fah_1   u_b3 (.A(rc[3]), .B(rd[3]), .CIN(kb[2]), .COUT(kb[3]), .SUM(wb[3]));
    anvil_sc_hd__cmp42_1 u_c0 (.X1(ra[0]), .X2(rb[0]), .X3(rc[0]), .X4(rd[0]), .CIN(rci),
                               .SUM(s0), .CARRY(c0), .COUT(k0));
    anvil_sc_hd__cmp42_2 u_c1 (.X1(ra[1]), .X2(rb[1]), .X3(rc[1]), .X4(rd[1]), .CIN(k0),
                               .SUM(s1), .CARRY(c1), .COUT(k1));
    (* keep *) anvil_sc_hd__ccp_1 u_k0 (.A(k0));
    anvil_sc_hd__maj3_2  u_m  (.A(ra[2]), .B(rb[2]), .C(rc[2]), .X(wm));
    anvil_sc_hd__xor3_2  u_x  (.A(ra[2]), .B(rb[2]), .C(rc[2]), .X(wx));
    anvil_sc_hd__ha_1    u_h0 (.A(ra[3]), .B(rd[3]), .COUT(wh[1]), .SUM(wh[0]));
    anvil_sc_hd__ha_2    u_h1 (.A(rb[3]), .B(rc[3]), .COUT(wh[3]), .SUM(wh[2]));
endmodule
