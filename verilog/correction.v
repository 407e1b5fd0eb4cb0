`timescale 1ns/1ps
// Correction table of the two coarse cycles (walledcap.sar.correction.TABLE).
//
// A coarse cycle reads a cell (p, n): p = how many of the p side's three coarse comparators
// find V_DAC,p above their level, n the same for the n side. p, n = 0..3 are the regions A..D
// of the 2.5-bit/cycle paper ("Digital Code Error Correction": Fig. 6 is the truth table,
// whose seven reachable cells take q = p - n; Fig. 7 fills every cell, also those only a
// comparator error reaches). The step q > 0 lowers d = V_DAC,p - V_DAC,n by |q| steps of the
// cycle, q < 0 raises it. Both cycles hold the same table.
module correction (
    input  wire              cycle2,  // 0 = cycle 1, 1 = cycle 2
    input  wire [1:0]        p,
    input  wire [1:0]        n,
    output reg  signed [2:0] q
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
            default: q = 0;  // unreachable: all 32 cells are listed
        endcase
    end
endmodule
