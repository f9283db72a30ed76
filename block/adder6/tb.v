// tb.v -- function of the anvil_adder6 gate-level netlist against a
// behavioral sum.  Vectors: all zeros, all ones, each operand alone at
// 255, then +N random operand sets ($random with +SEED).  One vector per
// clock; the sum of the vector applied before edge k appears after edge
// k+1 (input and output registers).  Prints "FUNC adder6 PASS|FAIL ...".
`timescale 1ns / 1ps
module tb;
    reg clk = 0;
    reg  [7:0] a, b, c, d, e, f;
    wire [10:0] z;
    anvil_adder6 dut (.clk(clk), .a(a), .b(b), .c(c), .d(d), .e(e), .f(f), .z(z));

    integer n, seed, seed0, i, k, errors, checked, nvec;
    reg [10:0] want [0:1];   // sums of the two vectors in flight
    reg [1:0]  valid;
    reg [47:0] v;

    task apply(input [47:0] x);
        begin
            {a, b, c, d, e, f} = x;
        end
    endtask

    function [47:0] vector(input integer idx);
        begin
            case (idx)
                0: vector = 48'h0;
                1: vector = {48{1'b1}};
                2: vector = {8'hff, 40'h0};
                3: vector = {8'h0, 8'hff, 32'h0};
                4: vector = {16'h0, 8'hff, 24'h0};
                5: vector = {24'h0, 8'hff, 16'h0};
                6: vector = {32'h0, 8'hff, 8'h0};
                7: vector = {40'h0, 8'hff};
                8: vector = {6{8'h80}};
                9: vector = {6{8'h7f}};
                10: vector = {6{8'h55}};
                11: vector = {6{8'haa}};
                default: vector = {$random(seed), $random(seed)};
            endcase
        end
    endfunction

    initial begin
        if (!$value$plusargs("N=%d", n)) n = 10000;
        if (!$value$plusargs("SEED=%d", seed)) seed = 1;
        seed0 = seed;
        nvec = 12 + n;
        errors = 0; checked = 0; valid = 0;
        apply(48'h0);
        // settle the pipeline on zeros
        for (i = 0; i < 3; i = i + 1) begin #5 clk = 1; #5 clk = 0; end
        for (i = 0; i < nvec + 2; i = i + 1) begin
            // before edge i: apply vector i
            if (i < nvec) begin
                v = vector(i);
                apply(v);
            end
            #4 clk = 1;
            #1;
            // after edge i the output register holds the sum of vector i-1
            if (valid[1]) begin
                checked = checked + 1;
                if (z !== want[1]) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("MISMATCH vector %0d: z=%0d expected %0d", i - 1, z, want[1]);
                end
            end
            want[1] = want[0]; valid[1] = valid[0];
            want[0] = v[47:40] + v[39:32] + v[31:24] + v[23:16] + v[15:8] + v[7:0];
            valid[0] = (i < nvec);
            #4 clk = 0;
            #1;
        end
        if (errors == 0 && checked == nvec)
            $display("FUNC adder6 PASS: %0d vectors (12 corner, %0d random, seed %0d), every sum equal", checked, n, seed0);
        else
            $display("FUNC adder6 FAIL: %0d of %0d vectors wrong (%0d checked)", errors, nvec, checked);
        $finish;
    end
endmodule
