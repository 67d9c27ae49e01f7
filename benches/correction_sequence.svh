// clear, load with the first step, eleven more and the final add, as the frame does
task automatic correct_one(input int raw_code);
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    raw = 12'(raw_code);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    raw = 'x;
    step = 1'b1;
    repeat (11) @(negedge clk);
    step = 1'b0;
    add_low = 1'b1;
    @(negedge clk);
    add_low = 1'b0;
    add_high = 1'b1;
    @(negedge clk);
    add_high = 1'b0;
endtask
