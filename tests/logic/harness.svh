// shared testbench body, included inside each testbench module

localparam real PERIOD = 5.0;

logic        clk = 1'b0;
logic        rst_n = 1'b0;
logic        en = 1'b0;
logic        we = 1'b0;
logic [1:0]  waddr = '0;
logic [13:0] wdata = '0;
logic        stop;
logic [17:0] t;
logic        trk, az, conv, ramp_rst, arm, vrst, bias_en, valid;
logic [4:0]  ramp_code;
logic [3:0]  stop_code;
logic [9:0]  data;
logic [11:0] raw;
int          failures = 0;
longint      cycles = 0;

always #(PERIOD / 2) clk = ~clk;

always @(posedge clk)
    cycles <= cycles + 1;

alkvern_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .we(we), .waddr(waddr), .wdata(wdata),
    .stop(stop), .t(t),
    .trk(trk), .az(az), .conv(conv), .ramp_rst(ramp_rst), .arm(arm), .vrst(vrst),
    .bias_en(bias_en), .ramp_code(ramp_code), .stop_code(stop_code),
    .data(data), .valid(valid), .raw(raw)
);

core_model core (
    .clk(clk), .trk(trk), .ramp_rst(ramp_rst), .arm(arm), .vrst(vrst),
    .ramp_code(ramp_code), .stop(stop), .t(t)
);

task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
endtask

// inputs change away from the rising edge
task automatic settle_inputs();
    @(negedge clk);
endtask

task automatic write_trim(input logic [1:0] address, input logic [13:0] value);
    @(negedge clk);
    we = 1'b1;
    waddr = address;
    wdata = value;
    @(negedge clk);
    we = 1'b0;
endtask

task automatic reset_and_enable();
    rst_n = 1'b0;
    en = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    en = 1'b1;
endtask

// sampled just after the rising edge that asserted valid
task automatic wait_valid(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
        @(posedge clk);
        #1;
        seen = valid;
    end
endtask

// raw = 16 + ceil(16 x) - offset for a start x periods after the ramp start.
// Below zero the start is the arm edge at cycle 36, the stop comes at cycle 37
// with the counter still at 0, and raw = 17 - F = -offset.
function automatic int expected_raw(input real vin, input int ramp_setting, input int fine_offset = 0);
    real x;
    int  code;
    x = vin * 106.6667 / (1.0 + 0.01 * (ramp_setting - 16));
    if (vin < 0.0)
        code = -fine_offset;
    else if (x >= 140.0)
        return 4095;
    else
        code = 16 + int'($ceil(16.0 * x)) - fine_offset;
    return code < 0 ? 0 : code;
endfunction

// data = clamp(round((raw - offset) gain / 8192), 0, 1023)
function automatic int expected_data(input int raw_code, input int offset, input int gain);
    longint product;
    if (raw_code < offset)
        return 0;
    product = (longint'(raw_code - offset) * gain + 4096) / 8192;
    return product > 1023 ? 1023 : int'(product);
endfunction

task automatic finish_bench(input string name);
    $display("failures = %0d", failures);
    $display("%s %s", name, failures == 0 ? "PASS" : "FAIL");
    $finish;
endtask
