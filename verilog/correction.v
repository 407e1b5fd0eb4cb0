`timescale 1ns/1ps
// correction table of the coarse cycles, the same as walledcap.sar.correction.TABLE
module correction (
    input  wire              cycle2,  // 0 in cycle 1, 1 in cycle 2
    input  wire [1:0]        p,       // p-side comparators that find V_DAC,p above their level
    input  wire [1:0]        n,       // n-side comparators that find V_DAC,n above their level
    output reg  signed [2:0] q        // step, q > 0 lowers d and q < 0 raises it
);
    always @* begin
        case ({cycle2, p, n})
            // cycle 1   n = 0          n = 1          n = 2          n = 3
            /* p = 0 */  5'b0_00_00: q =  0;  5'b0_00_01: q = -1;  5'b0_00_10: q = -2;  5'b0_00_11: q = -3;
            /* p = 1 */  5'b0_01_00: q =  1;  5'b0_01_01: q =  0;  5'b0_01_10: q = -1;  5'b0_01_11: q = -2;
            /* p = 2 */  5'b0_10_00: q =  2;  5'b0_10_01: q =  1;  5'b0_10_10: q =  0;  5'b0_10_11: q = -1;
            /* p = 3 */  5'b0_11_00: q =  3;  5'b0_11_01: q =  2;  5'b0_11_10: q =  1;  5'b0_11_11: q =  0;
            // cycle 2   n = 0          n = 1          n = 2          n = 3
            /* p = 0 */  5'b1_00_00: q =  0;  5'b1_00_01: q = -1;  5'b1_00_10: q = -2;  5'b1_00_11: q = -3;
            /* p = 1 */  5'b1_01_00: q =  1;  5'b1_01_01: q =  0;  5'b1_01_10: q = -1;  5'b1_01_11: q = -2;
            /* p = 2 */  5'b1_10_00: q =  2;  5'b1_10_01: q =  1;  5'b1_10_10: q =  0;  5'b1_10_11: q = -1;
            /* p = 3 */  5'b1_11_00: q =  3;  5'b1_11_01: q =  2;  5'b1_11_10: q =  1;  5'b1_11_11: q =  0;
            default: q = 0;  // unreachable, all 32 cells are listed
        endcase
    end
endmodule
