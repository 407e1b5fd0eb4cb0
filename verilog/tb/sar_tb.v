`timescale 1ns/1ps
// Test bench of sar_logic: a behavioural DAC and ideal comparators (no offset, no noise).
//
// Each side's top plate = vin + vref * sum over groups of units * (b - b_sample) / (sum of
// units): charge conservation with no top-plate parasitic. The bench takes every number
// from +cfg=<file>, written by the caller (nothing is derived here), whitespace-separated:
//   vref (V); cycle-1 levels (3, V, ascending); cycle-2 levels (3, V);
//   units of the 15 groups; sampling state of the 15 groups (bit i = group i of sar_logic).
// +in=<file>: one input pair "vinp vinn" (V) a line. +out=<file>: one code a line.
// A comparison exactly at its level counts as not passed (strict >). Any check that fails
// prints a line starting "ERROR".
module sar_tb;
    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    reg [2:0] cp = 3'b0, cn = 3'b0;
    reg cf = 1'b0;
    wire [14:0] bp, bn;
    wire coarse2, coarse_en, fine_en, done, busy;
    wire [9:0] code;

    sar_logic dut (.clk(clk), .rst_n(rst_n), .start(start), .cp(cp), .cn(cn), .cf(cf),
                   .bp(bp), .bn(bn), .coarse2(coarse2), .coarse_en(coarse_en),
                   .fine_en(fine_en), .done(done), .code(code), .busy(busy));

    always #5 clk = ~clk;   // 10 ns clock

    real vref, vinp, vinn, level1 [0:2], level2 [0:2], total;
    integer units [0:14];
    reg [14:0] sample;

    // Top plate of a side from its bottom-plate state (groups summed in order, as loop.py).
    function real plate(input real vin, input [14:0] b);
        integer g;
        real moved;
        begin
            moved = 0.0;
            for (g = 0; g < 15; g = g + 1)
                moved = moved + units[g] * ($itor(b[g]) - $itor(sample[g]));
            plate = vin + vref * moved / total;
        end
    endfunction

    // Compare in the middle of the clock: the DAC has settled since the rising edge; the
    // logic reads the result at the next rising edge.
    integer i;
    real vp, vn;
    always @(negedge clk) begin
        vp = plate(vinp, bp);
        vn = plate(vinn, bn);
        if (coarse_en)
            for (i = 0; i < 3; i = i + 1) begin
                cp[i] = vp > (coarse2 ? level2[i] : level1[i]);
                cn[i] = vn > (coarse2 ? level2[i] : level1[i]);
            end
        if (fine_en) cf = vp > vn;
    end

    integer fcfg, fin, fout, r, g, x, count, waited;
    reg [8*512-1:0] cfg_name, in_name, out_name;
    initial begin
        if (!$value$plusargs("cfg=%s", cfg_name) || !$value$plusargs("in=%s", in_name)
            || !$value$plusargs("out=%s", out_name)) begin
            $display("ERROR: give +cfg=, +in= and +out="); $finish;
        end
        fcfg = $fopen(cfg_name, "r");
        fin = $fopen(in_name, "r");
        fout = $fopen(out_name, "w");
        if (fcfg == 0 || fin == 0 || fout == 0) begin
            $display("ERROR: cannot open the files"); $finish;
        end
        r = $fscanf(fcfg, " %f", vref);
        for (i = 0; i < 3; i = i + 1) r = r + $fscanf(fcfg, " %f", level1[i]);
        for (i = 0; i < 3; i = i + 1) r = r + $fscanf(fcfg, " %f", level2[i]);
        total = 0.0;
        for (g = 0; g < 15; g = g + 1) begin
            r = r + $fscanf(fcfg, " %d", units[g]);
            total = total + units[g];
        end
        for (g = 0; g < 15; g = g + 1) begin
            r = r + $fscanf(fcfg, " %d", x);
            sample[g] = x[0];
        end
        if (r != 37) begin $display("ERROR: config holds %0d of 37 values", r); $finish; end

        vinp = 0.0; vinn = 0.0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        count = 0;
        while ($fscanf(fin, " %f %f", vinp, vinn) == 2) begin
            // sampling: every bottom plate at its sampling state
            @(negedge clk);
            if (bp !== sample || bn !== sample || busy)
                $display("ERROR: input %0d: not sampling (bp %b bn %b busy %b)", count, bp, bn, busy);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            waited = 0;
            while (!done && waited < 20) begin @(negedge clk); waited = waited + 1; end
            if (!done) $display("ERROR: input %0d: no done", count);
            else $fdisplay(fout, "%0d", code);
            count = count + 1;
        end
        if (!$feof(fin)) $display("ERROR: input line %0d is not a pair of reals", count + 1);
        $fclose(fout);
        $display("converted %0d inputs", count);
        $finish;
    end
endmodule
