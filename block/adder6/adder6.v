// anvil_adder6 -- six-operand 8-bit adder tree, hand-instantiated.
//
// Six 8-bit operands a..f are registered in kit flops; the 11-bit sum
// z = a + b + c + d + e + f is formed by an adder tree that uses every cell
// of the anvil_sc_hd release, and is registered in kit flops again.
//
//   stage 1  eight 4:2 compressors C1_i on a_i b_i c_i d_i, CIN = COUT of
//            column i-1 (column 0 takes e_0 there); out s1_i (weight i),
//            t_i = CARRY, k_i = COUT (weight i+1)
//   stage 2  columns 1..7: a 4:2 step on s1_i t_(i-1) e_i f_i with CIN from
//            column i-1 (column 1: the half adder of column 0);
//            out u_i (weight i), v_i = CARRY, m_i = COUT (weight i+1).
//            Column 1 is a fah_1 + fah_2 pair, column 2 an xor3_2/maj3_2
//            full adder + fa_2 (a 4:2 compressor is two full adders).
//   final    column 0: half adder s1_0 + f_0; column 1: u_1; column 2: half
//            adder; columns 3..7: ripple full adders; column 8: a 4:2
//            compressor on t_7 k_7 v_7 m_7 with the ripple carry; column
//            9: a half adder.
// A ccp_1 keeper hangs on the ripple carry r5.
//
// Cells that the flow must not resize are our cells (they have no
// footprint in our Liberty); the flops are kit sky130_fd_sc_hd__dfxtp_1.
module anvil_adder6 (
    input  wire        clk,
    input  wire [7:0]  a, b, c, d, e, f,
    output wire [10:0] z
);
    wire [7:0] ra, rb, rc, rd, re, rf;
    wire [10:0] sum;

    // operand and result registers (kit flops)
    genvar g;
    generate
        for (g = 0; g < 8; g = g + 1) begin : in_reg
            sky130_fd_sc_hd__dfxtp_1 fa_ (.CLK(clk), .D(a[g]), .Q(ra[g]));
            sky130_fd_sc_hd__dfxtp_1 fb_ (.CLK(clk), .D(b[g]), .Q(rb[g]));
            sky130_fd_sc_hd__dfxtp_1 fc_ (.CLK(clk), .D(c[g]), .Q(rc[g]));
            sky130_fd_sc_hd__dfxtp_1 fd_ (.CLK(clk), .D(d[g]), .Q(rd[g]));
            sky130_fd_sc_hd__dfxtp_1 fe_ (.CLK(clk), .D(e[g]), .Q(re[g]));
            sky130_fd_sc_hd__dfxtp_1 ff_ (.CLK(clk), .D(f[g]), .Q(rf[g]));
        end
        for (g = 0; g < 11; g = g + 1) begin : out_reg
            sky130_fd_sc_hd__dfxtp_1 fz_ (.CLK(clk), .D(sum[g]), .Q(z[g]));
        end
    endgenerate

    // ---- stage 1: 4:2 compressors on a b c d -------------------------------
    wire [7:0] s1, t, k;
    anvil_sc_hd__cmp42_1  c1_0 (.X1(ra[0]), .X2(rb[0]), .X3(rc[0]), .X4(rd[0]), .CIN(re[0]), .SUM(s1[0]), .CARRY(t[0]), .COUT(k[0]));
    anvil_sc_hd__cmp42_1  c1_1 (.X1(ra[1]), .X2(rb[1]), .X3(rc[1]), .X4(rd[1]), .CIN(k[0]),  .SUM(s1[1]), .CARRY(t[1]), .COUT(k[1]));
    anvil_sc_hd__cmp42_1  c1_2 (.X1(ra[2]), .X2(rb[2]), .X3(rc[2]), .X4(rd[2]), .CIN(k[1]),  .SUM(s1[2]), .CARRY(t[2]), .COUT(k[2]));
    anvil_sc_hd__cmp42_2  c1_3 (.X1(ra[3]), .X2(rb[3]), .X3(rc[3]), .X4(rd[3]), .CIN(k[2]),  .SUM(s1[3]), .CARRY(t[3]), .COUT(k[3]));
    anvil_sc_hd__cmp42_1  c1_4 (.X1(ra[4]), .X2(rb[4]), .X3(rc[4]), .X4(rd[4]), .CIN(k[3]),  .SUM(s1[4]), .CARRY(t[4]), .COUT(k[4]));
    anvil_sc_hd__cmp42h_1 c1_5 (.X1(ra[5]), .X2(rb[5]), .X3(rc[5]), .X4(rd[5]), .CIN(k[4]),  .SUM(s1[5]), .CARRY(t[5]), .COUT(k[5]));
    anvil_sc_hd__cmp42_1  c1_6 (.X1(ra[6]), .X2(rb[6]), .X3(rc[6]), .X4(rd[6]), .CIN(k[5]),  .SUM(s1[6]), .CARRY(t[6]), .COUT(k[6]));
    anvil_sc_hd__cmp42_1  c1_7 (.X1(ra[7]), .X2(rb[7]), .X3(rc[7]), .X4(rd[7]), .CIN(k[6]),  .SUM(s1[7]), .CARRY(t[7]), .COUT(k[7]));

    // ---- column 0: half adder ---------------------------------------------
    wire h0;                                   // weight 1
    anvil_sc_hd__ha_1     h_0  (.A(s1[0]), .B(rf[0]), .SUM(sum[0]), .COUT(h0));

    // ---- stage 2: 4:2 steps on s1_i t_(i-1) e_i f_i ------------------------
    wire [7:1] u, v, m;
    // column 1: two hardened full adders
    wire p1;
    anvil_sc_hd__fah_1    c2_1a (.A(s1[1]), .B(t[0]), .CIN(re[1]), .SUM(p1), .COUT(m[1]));
    anvil_sc_hd__fah_2    c2_1b (.A(p1), .B(rf[1]), .CIN(h0), .SUM(u[1]), .COUT(v[1]));
    // column 2: xor3 + maj3 as the first full adder, fa_2 as the second
    wire p2;
    anvil_sc_hd__xor3_2   c2_2x (.A(s1[2]), .B(t[1]), .C(re[2]), .X(p2));
    anvil_sc_hd__maj3_2   c2_2m (.A(s1[2]), .B(t[1]), .C(re[2]), .X(m[2]));
    anvil_sc_hd__fa_2     c2_2b (.A(p2), .B(rf[2]), .CIN(m[1]), .SUM(u[2]), .COUT(v[2]));
    anvil_sc_hd__cmp42_1  c2_3 (.X1(s1[3]), .X2(t[2]), .X3(re[3]), .X4(rf[3]), .CIN(m[2]), .SUM(u[3]), .CARRY(v[3]), .COUT(m[3]));
    anvil_sc_hd__cmp42_1  c2_4 (.X1(s1[4]), .X2(t[3]), .X3(re[4]), .X4(rf[4]), .CIN(m[3]), .SUM(u[4]), .CARRY(v[4]), .COUT(m[4]));
    anvil_sc_hd__cmp42_1  c2_5 (.X1(s1[5]), .X2(t[4]), .X3(re[5]), .X4(rf[5]), .CIN(m[4]), .SUM(u[5]), .CARRY(v[5]), .COUT(m[5]));
    anvil_sc_hd__cmp42_2  c2_6 (.X1(s1[6]), .X2(t[5]), .X3(re[6]), .X4(rf[6]), .CIN(m[5]), .SUM(u[6]), .CARRY(v[6]), .COUT(m[6]));
    anvil_sc_hd__cmp42_1  c2_7 (.X1(s1[7]), .X2(t[6]), .X3(re[7]), .X4(rf[7]), .CIN(m[6]), .SUM(u[7]), .CARRY(v[7]), .COUT(m[7]));

    // ---- final carry-propagate adder ---------------------------------------
    wire [9:3] r;                              // ripple carry into column i
    assign sum[1] = u[1];
    anvil_sc_hd__hah_1    h_2  (.A(u[2]), .B(v[1]), .SUM(sum[2]), .COUT(r[3]));
    anvil_sc_hd__fa_1     a_3  (.A(u[3]), .B(v[2]), .CIN(r[3]), .SUM(sum[3]), .COUT(r[4]));
    anvil_sc_hd__fa_2     a_4  (.A(u[4]), .B(v[3]), .CIN(r[4]), .SUM(sum[4]), .COUT(r[5]));
    anvil_sc_hd__falvt_2  a_5  (.A(u[5]), .B(v[4]), .CIN(r[5]), .SUM(sum[5]), .COUT(r[6]));
    anvil_sc_hd__fa_4     a_6  (.A(u[6]), .B(v[5]), .CIN(r[6]), .SUM(sum[6]), .COUT(r[7]));
    anvil_sc_hd__fa_1     a_7  (.A(u[7]), .B(v[6]), .CIN(r[7]), .SUM(sum[7]), .COUT(r[8]));
    // column 8: t_7 k_7 v_7 m_7 and the ripple carry; column 9: two carries
    wire w9a;
    anvil_sc_hd__cmp42_2  c3_8 (.X1(t[7]), .X2(k[7]), .X3(v[7]), .X4(m[7]), .CIN(r[8]), .SUM(sum[8]), .CARRY(w9a), .COUT(r[9]));
    anvil_sc_hd__ha_2     h_9  (.A(w9a), .B(r[9]), .SUM(sum[9]), .COUT(sum[10]));

    // keeper on a ripple-carry net
    (* keep *) anvil_sc_hd__ccp_1 k_r5 (.A(r[5]));
endmodule
