`timescale 1ns/1ps
// test bench of sar_logic with a behavioural DAC and ideal comparators
module sar_tb;
    reg clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    reg [2:0] coarse_p = 3'b0, coarse_n = 3'b0;
    reg fine = 1'b0;
    wire [14:0] bottom_p, bottom_n;
    wire coarse2, coarse_en, fine_en, done, busy;
    wire [9:0] code;

    sar_logic dut (.clk(clk), .rst_n(rst_n), .start(start), .coarse_p(coarse_p),
                   .coarse_n(coarse_n), .fine(fine), .bottom_p(bottom_p), .bottom_n(bottom_n),
                   .coarse2(coarse2), .coarse_en(coarse_en), .fine_en(fine_en), .done(done),
                   .code(code), .busy(busy));

    always #5 clk = ~clk;   // 10 ns clock

    real vref, vinp, vinn, level1 [0:2], level2 [0:2], total;
    integer units [0:14];
    reg [14:0] sample;

    // top plate of a side by charge conservation without a top-plate parasitic, the groups
    // summed in the order of loop.py.
    function real plate(input real vin, input [14:0] bottom);
        integer g;
        real moved;
        begin
            moved = 0.0;
            for (g = 0; g < 15; g = g + 1)
                moved = moved + units[g] * ($itor(bottom[g]) - $itor(sample[g]));
            plate = vin + vref * moved / total;
        end
    endfunction

    // the comparators decide in the middle of the clock, after the DAC has settled from the
    // rising edge, and a comparison exactly at its level does not pass.
    integer i;
    real plate_p, plate_n;
    always @(negedge clk) begin
        plate_p = plate(vinp, bottom_p);
        plate_n = plate(vinn, bottom_n);
        if (coarse_en)
            for (i = 0; i < 3; i = i + 1) begin
                coarse_p[i] = plate_p > (coarse2 ? level2[i] : level1[i]);
                coarse_n[i] = plate_n > (coarse2 ? level2[i] : level1[i]);
            end
        if (fine_en) fine = plate_p > plate_n;
    end

    integer config_file, input_file, output_file, values, g, state, count, waited;
    reg [8*512-1:0] config_name, input_name, output_name;
    initial begin
        if (!$value$plusargs("cfg=%s", config_name) || !$value$plusargs("in=%s", input_name)
            || !$value$plusargs("out=%s", output_name)) begin
            $display("ERROR: give +cfg=, +in= and +out="); $finish;
        end
        config_file = $fopen(config_name, "r");
        input_file = $fopen(input_name, "r");
        output_file = $fopen(output_name, "w");
        if (config_file == 0 || input_file == 0 || output_file == 0) begin
            $display("ERROR: cannot open the files"); $finish;
        end

        // vref, three cycle-1 and three cycle-2 levels (V), units and sampling state of the 15 groups
        values = $fscanf(config_file, " %f", vref);
        for (i = 0; i < 3; i = i + 1) values = values + $fscanf(config_file, " %f", level1[i]);
        for (i = 0; i < 3; i = i + 1) values = values + $fscanf(config_file, " %f", level2[i]);
        total = 0.0;
        for (g = 0; g < 15; g = g + 1) begin
            values = values + $fscanf(config_file, " %d", units[g]);
            total = total + units[g];
        end
        for (g = 0; g < 15; g = g + 1) begin
            values = values + $fscanf(config_file, " %d", state);
            sample[g] = state[0];
        end
        if (values != 37) begin $display("ERROR: config holds %0d of 37 values", values); $finish; end

        // one input pair "vinp vinn" a line in, one code a line out
        vinp = 0.0; vinn = 0.0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        count = 0;
        while ($fscanf(input_file, " %f %f", vinp, vinn) == 2) begin
            @(negedge clk);
            if (bottom_p !== sample || bottom_n !== sample || busy)
                $display("ERROR: input %0d: not sampling (bottom_p %b bottom_n %b busy %b)",
                         count, bottom_p, bottom_n, busy);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            waited = 0;
            while (!done && waited < 20) begin @(negedge clk); waited = waited + 1; end
            if (!done) $display("ERROR: input %0d: no done", count);
            else $fdisplay(output_file, "%0d", code);
            count = count + 1;
        end
        if (!$feof(input_file)) $display("ERROR: input line %0d is not a pair of reals", count + 1);
        $fclose(output_file);
        $display("converted %0d inputs", count);
        $finish;
    end
endmodule
