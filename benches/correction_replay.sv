`timescale 1ns / 1ps

module correction_replay;

    localparam real PERIOD = 5.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        clear = 1'b0;
    logic        load = 1'b0;
    logic        step = 1'b0;
    logic        add_low = 1'b0;
    logic        add_high = 1'b0;
    logic [11:0] raw = '0;
    logic [11:0] offset = '0;
    logic [13:0] gain = '0;
    logic [9:0]  result;

    always #(PERIOD / 2) clk = ~clk;

    alkvern_correct correct (
        .clk(clk), .rst_n(rst_n), .clear(clear), .load(load), .step(step), .add_low(add_low), .add_high(add_high),
        .raw(raw), .offset(offset), .gain(gain), .result(result)
    );

    `include "correction_sequence.svh"

    initial begin
        int offset_word, gain_word, code, list, count;

        if (!$value$plusargs("offset=%d", offset_word) || !$value$plusargs("gain=%d", gain_word)) begin
            $display("error: +offset and +gain are needed");
            $fatal(1);
        end
        list = $fopen("raws.txt", "r");
        if (list == 0) begin
            $display("error: no raws.txt");
            $fatal(1);
        end
        offset = 12'(offset_word);
        gain = 14'(gain_word);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        while ($fscanf(list, "%d\n", code) == 1) begin
            correct_one(code);
            if ($isunknown(result)) begin
                $display("error: unknown result for raw %0d", code);
                $fatal(1);
            end
            $display("corrected %0d %0d", code, result);
            count++;
        end
        $display("replayed %0d", count);
        $finish;
    end

endmodule
