// recipe_add_tb.v -- the netlist the README's Yosys recipe makes of
// recipe_add.v against arithmetic written here: all zeros, all ones, then
// +N random operand sets ($random with +SEED, printed).
// Prints "RECIPE yosys PASS|FAIL: ...".
`timescale 1ns / 1ps
module recipe_add_tb;
    reg  [7:0] a, b, c;
    wire [9:0] y;
    recipe_add dut (.a(a), .b(b), .c(c), .y(y));
    integer n, seed, seed0, i, errors;
    reg [9:0] want;
    initial begin
        if (!$value$plusargs("N=%d", n)) n = 1000;
        if (!$value$plusargs("SEED=%d", seed)) seed = 1;
        seed0 = seed;
        errors = 0;
        for (i = 0; i < n + 2; i = i + 1) begin
            if (i == 0) begin a = 0; b = 0; c = 0; end
            else if (i == 1) begin a = 8'hff; b = 8'hff; c = 8'hff; end
            else begin a = $random(seed); b = $random(seed); c = $random(seed); end
            #1;
            want = a + b + c;
            if (y !== want) begin
                if (errors < 5) $display("  %0d + %0d + %0d: got %0d, want %0d", a, b, c, y, want);
                errors = errors + 1;
            end
        end
        if (errors) $display("RECIPE yosys FAIL: %0d of %0d vectors wrong (seed %0d)", errors, n + 2, seed0);
        else $display("RECIPE yosys PASS: %0d vectors (all zeros, all ones, %0d random, seed %0d) equal a + b + c", n + 2, n, seed0);
        $finish;
    end
endmodule
