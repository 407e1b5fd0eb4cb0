`timescale 1ns/1ps
// SAR logic of the 2.5-bit/cycle core: one conversion after `start`, cycles 1..8 of
// walledcap.sar.schedule.CYCLES, one clock a cycle. On the edge that opens a cycle the logic
// sets its lifts; coarse_en / fine_en ask for the comparison during the clock; on the edge
// that closes it the logic sets the decided capacitors (and the next cycle's lifts).
//
// bp, bn: bottom plate of each group of schedule.GROUPS, bit i = GROUPS[i]
// (bit 0 = C1a .. bit 14 = Cd); 1 = vref, 0 = ground. Idle is sampling: SAMPLE.
// code = 511.5 + sum of s_k W_k + (last bit - 1/2) = 511 + sum of s_k W_k + last bit.
module sar_logic (
    input  wire        clk,
    input  wire        rst_n,      // synchronous, active low
    input  wire        start,      // ends sampling; read while idle
    input  wire [2:0]  cp,         // p-side coarse comparators, bit i = level i (ascending)
    input  wire [2:0]  cn,         // n-side coarse comparators
    input  wire        cf,         // fine comparator: 1 when V_DAC,p > V_DAC,n
    output reg  [14:0] bp,
    output reg  [14:0] bn,
    output wire        coarse2,    // coarse comparators at the cycle-2 levels
    output wire        coarse_en,  // compare the coarse comparators this clock
    output wire        fine_en,    // compare the fine comparator this clock
    output reg         done,       // one clock: code is new
    output reg  [9:0]  code,
    output wire        busy
);
    localparam C1A = 0, C2A = 2, C3A = 4, C3B = 5, C4A = 6, C5A = 8, C5B = 9,
               C6 = 10, C7 = 11, C8 = 12, C9 = 13;
    // schedule.SAMPLE_STATE: a halves and C6..C9 at vref, b halves and Cd at ground
    localparam [14:0] SAMPLE = 15'b0_1111_01_01_01_01_01;

    reg  [3:0]         cyc;        // 0 = idle (sampling), 1..8 = cycle
    reg  signed [10:0] sum;        // sum of s_k W_k so far, LSB (-511..511)

    assign busy      = (cyc != 4'd0);
    assign coarse_en = (cyc == 4'd1) || (cyc == 4'd2);
    assign coarse2   = (cyc == 4'd2);
    assign fine_en   = (cyc >= 4'd3);

    // Cell (p, n): how many comparators of each side found their plate above the level.
    wire [1:0] p = cp[0] + cp[1] + cp[2];
    wire [1:0] n = cn[0] + cn[1] + cn[2];
    wire signed [2:0] q;
    correction corr (.cycle2(coarse2), .p(p), .n(n), .q(q));

    // Step q -> (s_hi, s_lo), fewest capacitors (loop.SPLITS): |q| = 1 sets C_lo,
    // 2 sets C_hi, 3 both; each with the sign of q.
    wire signed [1:0] sq   = (q > 0) ? 2'sd1 : (q < 0) ? -2'sd1 : 2'sd0;
    wire signed [1:0] s_hi = (q > 1 || q < -1) ? sq : 2'sd0;
    wire signed [1:0] s_lo = q[0] ? sq : 2'sd0;
    wire signed [1:0] s_f  = cf ? 2'sd1 : -2'sd1;   // fine decision: +1 lowers d
    wire signed [10:0] code_next = (cf ? 11'sd512 : 11'sd511) + sum;   // 511 + sum + last bit

    // Split-monotonic step of C_k (a half at bit a, b half at a + 1): s = +1 drops the
    // p side's a half and raises the n side's b half; s = -1 the mirror image.
    task split(input integer a, input signed [1:0] s);
        begin
            if (s > 0) begin bp[a] <= 1'b0; bn[a + 1] <= 1'b1; end
            if (s < 0) begin bp[a + 1] <= 1'b1; bn[a] <= 1'b0; end
        end
    endtask

    // Monotonic step of C_k: the higher side's capacitor drops from vref to ground.
    task monotonic(input integer g, input signed [1:0] s);
        begin
            if (s > 0) bp[g] <= 1'b0;
            if (s < 0) bn[g] <= 1'b0;
        end
    endtask

    // A lift moves a b half on both sides alike (1 = pulled up, 0 = recovered).
    task lift(input integer g, input v);
        begin
            bp[g] <= v; bn[g] <= v;
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n) begin
            cyc <= 4'd0; bp <= SAMPLE; bn <= SAMPLE; sum <= 11'sd0; code <= 10'd0; done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (busy) cyc <= cyc + 4'd1;
            case (cyc)
                4'd0: if (start) begin          // cycle 1 opens: lift C3b
                    lift(C3B, 1'b1);
                    sum <= 11'sd0;
                    cyc <= 4'd1;
                end
                4'd1: begin                     // cycle 1, coarse: sets C1, C2
                    split(C1A, s_hi); split(C2A, s_lo);
                    sum <= sum + 256 * s_hi + 128 * s_lo;
                    lift(C5B, 1'b1); lift(C3B, 1'b0);   // cycle 2 opens: lift C5b, recover C3b
                end
                4'd2: begin                     // cycle 2, coarse: sets C3, C4
                    split(C3A, s_hi); split(C4A, s_lo);
                    sum <= sum + 64 * s_hi + 32 * s_lo;
                    lift(C5B, 1'b0);                    // cycle 3 opens: recover C5b
                end
                4'd3: begin split(C5A, s_f);  sum <= sum + 16 * s_f; end  // cycle 3, fine: sets C5
                4'd4: begin monotonic(C6, s_f); sum <= sum + 8 * s_f; end  // cycle 4, fine: sets C6
                4'd5: begin monotonic(C7, s_f); sum <= sum + 4 * s_f; end  // cycle 5, fine: sets C7
                4'd6: begin monotonic(C8, s_f); sum <= sum + 2 * s_f; end  // cycle 6, fine: sets C8
                4'd7: begin monotonic(C9, s_f); sum <= sum + 1 * s_f; end  // cycle 7, fine: sets C9
                4'd8: begin                     // cycle 8, fine: the last bit; back to sampling
                    code <= code_next[9:0];
                    done <= 1'b1;
                    bp <= SAMPLE; bn <= SAMPLE;
                    cyc <= 4'd0;
                end
                default: cyc <= 4'd0;
            endcase
        end
    end
endmodule
