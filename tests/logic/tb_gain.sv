`timescale 1ns / 1ps

module tb_gain;

    localparam real PERIOD = 5.0;
    localparam int NOMINAL_GAIN = 4915;
    localparam int GAIN_STEPS = 12;
    localparam real RAW_PER_VOLT = 1706.67;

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
    int          failures = 0;
    int          missing = 0;
    bit          seen[1024];

    always #(PERIOD / 2) clk = ~clk;

    alkvern_correct dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .load(load), .step(step), .add_low(add_low), .add_high(add_high),
        .raw(raw), .offset(offset), .gain(gain), .result(result)
    );

    function automatic int expected_data(input int raw_code, input int offset_word, input int gain_word);
        longint product;
        if (raw_code < offset_word)
            return 0;
        product = (longint'(raw_code - offset_word) * gain_word + 4096) / 8192;
        return product > 1023 ? 1023 : int'(product);
    endfunction

    `include "correction_sequence.svh"

    initial begin
        int gain_word, offset_word, due;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // gain over +-6 %, offset placing 0.7 V at midscale
        for (int k = 0; k <= GAIN_STEPS; k++) begin
            gain_word = int'(NOMINAL_GAIN * (0.94 + 0.12 * k / GAIN_STEPS));
            offset_word = int'(16.0 + 0.7 * RAW_PER_VOLT - 512.0 * 8192.0 / gain_word);
            gain = 14'(gain_word);
            offset = 12'(offset_word);
            foreach (seen[i])
                seen[i] = 1'b0;

            for (int code = 0; code < 4096; code++) begin
                correct_one(code);
                due = expected_data(code, offset_word, gain_word);
                if (result !== 10'(due)) begin
                    failures++;
                    if (failures <= 10)
                        $display("FAIL gain %0d offset %0d raw %0d: data %0d, due %0d",
                                 gain_word, offset_word, code, result, due);
                end
                if (!$isunknown(result))
                    seen[result] = 1'b1;
            end

            for (int i = 0; i < 1024; i++)
                if (!seen[i]) begin
                    missing++;
                    if (missing <= 10)
                        $display("FAIL gain %0d offset %0d: code %0d missing", gain_word, offset_word, i);
                end
            $display("gain %0d offset %0d swept", gain_word, offset_word);
        end

        $display("missing_codes = %0d", missing);
        failures += missing;
        $display("failures = %0d", failures);
        $display("gain %s", failures == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
