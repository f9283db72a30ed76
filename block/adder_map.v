// adder_map.v -- Yosys techmap of the full/half adders that `extract_fa`
// finds onto anvil_sc_hd cells: a bit with a constant-0 input becomes
// anvil_sc_hd__ha_1 on its other two inputs, every other bit
// anvil_sc_hd__fa_1.  `abc` never maps multi-output cells, so a design
// reaches our adders only through this map:
//   yosys:  extract_fa; techmap -map block/adder_map.v; techmap
//   ORFS:   export ADDER_MAP_FILE = $(ANVIL)/block/adder_map.v
// ($fa ports: A B C in, X carry out, Y sum out; WIDTH bits side by side.)
(* techmap_celltype = "$fa" *)
module anvil_adder_map_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;
    parameter _TECHMAP_CONSTVAL_A_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_B_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_C_ = {WIDTH{1'bx}};

    genvar k;
    generate
        for (k = 0; k < WIDTH; k = k + 1) begin : col
            // which input, if any, is tied low: the half adder takes the two others
            localparam ZA = (_TECHMAP_CONSTVAL_A_[k] === 1'b0);
            localparam ZB = (_TECHMAP_CONSTVAL_B_[k] === 1'b0);
            localparam ZC = (_TECHMAP_CONSTVAL_C_[k] === 1'b0);
            if (ZC) begin : ha_ab
                anvil_sc_hd__ha_1 u (.A(A[k]), .B(B[k]), .COUT(X[k]), .SUM(Y[k]));
            end else if (ZB) begin : ha_ac
                anvil_sc_hd__ha_1 u (.A(A[k]), .B(C[k]), .COUT(X[k]), .SUM(Y[k]));
            end else if (ZA) begin : ha_bc
                anvil_sc_hd__ha_1 u (.A(B[k]), .B(C[k]), .COUT(X[k]), .SUM(Y[k]));
            end else begin : fa
                anvil_sc_hd__fa_1 u (.A(A[k]), .B(B[k]), .CIN(C[k]), .COUT(X[k]), .SUM(Y[k]));
            end
        end
    endgenerate
endmodule
