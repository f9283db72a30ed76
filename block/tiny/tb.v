// tb.v -- function of the synthesized anvil_tiny netlist (checks/orfs_recipe.tcl)
// against arithmetic written here, not against the cell models: every
// input combination of the low bits and the corners first, then +N random
// vectors ($random with +SEED, printed).  One vector per clock; the outputs
// of the vector applied before edge k appear after edge k+1.
// Prints "FUNC tiny PASS|FAIL: ...".
`timescale 1ns / 1ps
module tb;
    reg clk = 0;
    reg  [3:0] a, b, c, d;
    reg        ci;
    wire [4:0] sa, sb, z;
    wire       m, x;
    wire [3:0] h;
    wire [5:0] y;
    anvil_tiny dut (.clk(clk), .a(a), .b(b), .c(c), .d(d), .ci(ci),
                    .sa(sa), .sb(sb), .z(z), .m(m), .x(x), .h(h), .y(y));

    integer n, seed, seed0, i, errors, checked, nvec, shown;
    reg [16:0] hist [0:1];     // the two vectors in flight
    reg [1:0]  valid;

    // vectors 0..4095: every combination of a[2:0], b[2:0], c[2:0], d[1:0]
    // and ci (the compressors' whole input space, maj3 and xor3's, the low
    // ripple bits), the high bits random; then all zeros, all ones, random
    function [16:0] vector(input integer idx);
        reg [16:0] r;
        begin
            r = $random(seed);
            if (idx < 4096)
                // {a, b, c, d, ci}
                vector = {r[16], idx[2:0], r[15], idx[5:3], r[14], idx[8:6], r[13:12], idx[10:9], idx[11]};
            else if (idx == 4096) vector = 17'h0;
            else if (idx == 4097) vector = 17'h1ffff;
            else vector = r;
        end
    endfunction

    function maj(input p, q, r);
        maj = (p & q) | (p & r) | (q & r);
    endfunction

    // what the block must show for vector v
    task check(input [16:0] v);
        reg [3:0] va, vb, vc, vd;
        reg       vci;
        reg [4:0] wsa, wsb;
        reg [3:0] wh;
        reg [5:0] wy;
        integer   wz, gz;
        begin
            {va, vb, vc, vd, vci} = v;
            wsa = va + vb + vci;
            wsb = vc + vd;
            wh  = {vb[3] & vc[3], vb[3] ^ vc[3], va[3] & vd[3], va[3] ^ vd[3]};
            wy  = va + vb + vc;
            wz  = va[0] + vb[0] + vc[0] + vd[0] + vci + 2 * (va[1] + vb[1] + vc[1] + vd[1]);
            gz  = z[0] + 2 * (z[1] + z[2]) + 4 * (z[3] + z[4]);
            checked = checked + 1;
            if (sa !== wsa || sb !== wsb || h !== wh || y !== wy || gz != wz ||
                z[4] !== maj(va[1], vb[1], vc[1]) ||
                m !== maj(va[2], vb[2], vc[2]) || x !== (va[2] ^ vb[2] ^ vc[2])) begin
                errors = errors + 1;
                if (shown < 5) begin
                    shown = shown + 1;
                    $display("MISMATCH a=%h b=%h c=%h d=%h ci=%b: sa %h/%h sb %h/%h z %b (%0d/%0d) m %b x %b h %b/%b y %h/%h",
                             va, vb, vc, vd, vci, sa, wsa, sb, wsb, z, gz, wz, m, x, h, wh, y, wy);
                end
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("N=%d", n)) n = 4000;
        if (!$value$plusargs("SEED=%d", seed)) seed = 1;
        seed0 = seed;
        nvec = 4098 + n;
        errors = 0; checked = 0; valid = 0; shown = 0;
        {a, b, c, d, ci} = 17'h0;
        for (i = 0; i < nvec + 2; i = i + 1) begin
            if (i < nvec) begin
                hist[i % 2] = vector(i);
                {a, b, c, d, ci} = hist[i % 2];
            end
            #50 clk = 1;
            #50 clk = 0;
            // after edge i+1 the outputs hold the vector applied before edge i
            if (i >= 1 && i - 1 < nvec) check(hist[(i - 1) % 2]);
        end
        if (errors == 0 && checked == nvec)
            $display("FUNC tiny PASS: %0d vectors (4096 low-bit combinations, 2 corners, %0d random, seed %0d), outputs equal the arithmetic", checked, n, seed0);
        else
            $display("FUNC tiny FAIL: %0d of %0d vectors wrong (seed %0d)", errors, checked, seed0);
        $finish;
    end
endmodule
