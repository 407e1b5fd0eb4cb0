`timescale 1ns/1ps
// walks the 32 cells of correction, one line "cycle p n q" each
module correction_tb;
    reg cycle2;
    reg [1:0] p, n;
    wire signed [2:0] q;
    integer c, i, j;

    correction dut (.cycle2(cycle2), .p(p), .n(n), .q(q));

    initial begin
        for (c = 0; c < 2; c = c + 1)
            for (i = 0; i < 4; i = i + 1)
                for (j = 0; j < 4; j = j + 1) begin
                    cycle2 = c; p = i; n = j;
                    #1 $display("%0d %0d %0d %0d", c + 1, p, n, q);
                end
        $finish;
    end
endmodule
