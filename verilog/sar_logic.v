`timescale 1ns/1ps
// SAR logic of the 2.5-bit/cycle core, one clock a cycle of walledcap.sar.schedule.CYCLES
module sar_logic (
    input  wire        clk,
    input  wire        rst_n,      // synchronous, active low
    input  wire        start,      // ends sampling, read while idle
    input  wire [2:0]  coarse_p,   // p-side coarse comparators, bit i = level i (ascending)
    input  wire [2:0]  coarse_n,   // n-side coarse comparators
    input  wire        fine,       // fine comparator, 1 when V_DAC,p > V_DAC,n
    output reg  [14:0] bottom_p,   // bottom plates, bit i = schedule.GROUPS[i], 1 at vref
    output reg  [14:0] bottom_n,
    output wire        coarse2,    // coarse comparators at the cycle-2 levels
    output wire        coarse_en,  // compare the coarse comparators this clock
    output wire        fine_en,    // compare the fine comparator this clock
    output reg         done,       // one clock, code is new
    output reg  [9:0]  code,
    output wire        busy
);
    localparam C1A = 0, C2A = 2, C3A = 4, C3B = 5, C4A = 6, C5A = 8, C5B = 9,
               C6 = 10, C7 = 11, C8 = 12, C9 = 13;
    // schedule.SAMPLE_STATE, a halves and C6..C9 at vref, b halves and Cd at ground
    localparam [14:0] SAMPLE = 15'b0_1111_01_01_01_01_01;

    reg  [3:0]         cycle;      // 0 idle (sampling), 1..8 the cycle
    reg  signed [10:0] sum;        // sum of s_k W_k so far, LSB (-511..511)

    assign busy      = (cycle != 4'd0);
    assign coarse_en = (cycle == 4'd1) || (cycle == 4'd2);
    assign coarse2   = (cycle == 4'd2);
    assign fine_en   = (cycle >= 4'd3);

    // cell (p, n) and its step
    wire [1:0] p = coarse_p[0] + coarse_p[1] + coarse_p[2];
    wire [1:0] n = coarse_n[0] + coarse_n[1] + coarse_n[2];
    wire signed [2:0] q;
    correction correction_table (.cycle2(coarse2), .p(p), .n(n), .q(q));

    // step q as (s_hi, s_lo) with the fewest capacitors, as loop.SPLITS. |q| = 1 sets C_lo,
    // 2 sets C_hi and 3 both, each with the sign of q.
    wire signed [1:0] sign_q = (q > 0) ? 2'sd1 : (q < 0) ? -2'sd1 : 2'sd0;
    wire signed [1:0] s_hi   = (q > 1 || q < -1) ? sign_q : 2'sd0;
    wire signed [1:0] s_lo   = q[0] ? sign_q : 2'sd0;
    wire signed [1:0] s_fine = fine ? 2'sd1 : -2'sd1;   // +1 lowers d
    // code = 511.5 + sum of s_k W_k + (last bit - 1/2) = 511 + sum + last bit
    wire signed [10:0] code_next = (fine ? 11'sd512 : 11'sd511) + sum;

    // split-monotonic step of C_k, its a half at bit a and b half at a + 1. s = +1 drops the
    // p side's a half and raises the n side's b half, s = -1 does the mirror image.
    task split(input integer a, input signed [1:0] s);
        begin
            if (s > 0) begin bottom_p[a] <= 1'b0; bottom_n[a + 1] <= 1'b1; end
            if (s < 0) begin bottom_p[a + 1] <= 1'b1; bottom_n[a] <= 1'b0; end
        end
    endtask

    // monotonic step, the higher side's capacitor to ground
    task monotonic(input integer g, input signed [1:0] s);
        begin
            if (s > 0) bottom_p[g] <= 1'b0;
            if (s < 0) bottom_n[g] <= 1'b0;
        end
    endtask

    // lift on both sides, 1 pulled up and 0 recovered
    task lift(input integer g, input level);
        begin
            bottom_p[g] <= level; bottom_n[g] <= level;
        end
    endtask

    // a cycle's lifts are set on the edge that opens it and its capacitors on the edge that
    // closes it, with the comparison in the clock between.
    always @(posedge clk) begin
        if (!rst_n) begin
            cycle <= 4'd0; bottom_p <= SAMPLE; bottom_n <= SAMPLE; sum <= 11'sd0; code <= 10'd0; done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (busy) cycle <= cycle + 4'd1;
            case (cycle)
                4'd0: if (start) begin          // cycle 1 opens, lift C3b
                    lift(C3B, 1'b1);
                    sum <= 11'sd0;
                    cycle <= 4'd1;
                end
                4'd1: begin                     // cycle 1, coarse, sets C1 and C2
                    split(C1A, s_hi); split(C2A, s_lo);
                    sum <= sum + 256 * s_hi + 128 * s_lo;
                    lift(C5B, 1'b1); lift(C3B, 1'b0);   // cycle 2 opens, lift C5b and recover C3b
                end
                4'd2: begin                     // cycle 2, coarse, sets C3 and C4
                    split(C3A, s_hi); split(C4A, s_lo);
                    sum <= sum + 64 * s_hi + 32 * s_lo;
                    lift(C5B, 1'b0);                    // cycle 3 opens, recover C5b
                end
                4'd3: begin split(C5A, s_fine);  sum <= sum + 16 * s_fine; end  // cycle 3, fine, sets C5
                4'd4: begin monotonic(C6, s_fine); sum <= sum + 8 * s_fine; end  // cycle 4, fine, sets C6
                4'd5: begin monotonic(C7, s_fine); sum <= sum + 4 * s_fine; end  // cycle 5, fine, sets C7
                4'd6: begin monotonic(C8, s_fine); sum <= sum + 2 * s_fine; end  // cycle 6, fine, sets C8
                4'd7: begin monotonic(C9, s_fine); sum <= sum + 1 * s_fine; end  // cycle 7, fine, sets C9
                4'd8: begin                     // cycle 8, fine, the last bit and back to sampling
                    code <= code_next[9:0];
                    done <= 1'b1;
                    bottom_p <= SAMPLE; bottom_n <= SAMPLE;
                    cycle <= 4'd0;
                end
                default: cycle <= 4'd0;
            endcase
        end
    end
endmodule
