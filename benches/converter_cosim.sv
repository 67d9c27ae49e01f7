`timescale 1ns/1ps
module converter_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  waddr,
    input  logic [13:0] wdata,
    input  logic        stop,
    input  logic [17:0] t,
    output logic        trk,
    output logic        az,
    output logic        conv,
    output logic        ramp_rst,
    output logic        arm,
    output logic        vrst,
    output logic        bias_en,
    output logic [4:0]  ramp_code,
    output logic [3:0]  stop_code,
    output logic [9:0]  data,
    output logic        valid,
    output logic [11:0] raw
);

    alkvern_ctrl ctrl (.*);

    // the bench reads each conversion from this file, flushed at once because d_cosim keeps vvp running
    integer report;
    initial report = $fopen("conversions.txt", "w");

    // every input change, for the power replay on the synthesised netlist
    integer inputs;
    initial inputs = $fopen("logic_inputs.txt", "w");

    always @(clk or rst_n or en or we or waddr or wdata or stop or t)
        $fdisplay(inputs, "%0d %b %b %b %b %b %b %b %b", $rtoi($realtime * 1000), clk, rst_n, en, we, waddr, wdata, stop, t);

    always @(posedge clk)
        if (valid) begin
            $fdisplay(report, "conversion raw=%0d data=%0d at=%0.1f", raw, data, $realtime);
            $fflush(report);
            $fflush(inputs);
        end

endmodule
