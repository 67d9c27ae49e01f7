`timescale 1ns / 1ps

// Inputs of alkvern_ctrl in the format of the converter bench's
// logic_inputs.txt, from the RTL around the behavioural core at vin = 0.7 V.
// Regenerated from the project root with:
//   iverilog -g2012 -s logic_record -o build/record.vvp tests/cases/logic_record.sv rtl/*.sv rtl/sim/*.sv \
//       tests/logic/core_model.sv && (cd tests/cases && vvp -n ../../build/record.vvp)
module logic_record;

    localparam real PERIOD = 5.0;
    localparam int FRAMES = 2;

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
    integer      inputs;
    int          frames = 0;

    alkvern_ctrl ctrl (.*);

    core_model core (
        .clk(clk), .trk(trk), .ramp_rst(ramp_rst), .arm(arm), .vrst(vrst),
        .ramp_code(ramp_code), .stop(stop), .t(t)
    );

    initial begin
        #1.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial inputs = $fopen("logic_inputs.txt", "w");

    always @(clk or rst_n or en or we or waddr or wdata or stop or t)
        $fdisplay(inputs, "%0d %b %b %b %b %b %b %b %b", $rtoi($realtime * 1000),
                  clk, rst_n, en, we, waddr, wdata, stop, t);

    task automatic write_trim(input logic [1:0] address, input logic [13:0] value);
        @(negedge clk);
        waddr = address;
        wdata = value;
        @(negedge clk);
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    initial begin
        core.vin = 0.7;
        #10.0 rst_n = 1'b1;
        #11.0 en = 1'b1;
        write_trim(2'd2, 14'd357);
        write_trim(2'd3, 14'd4915);
    end

    always @(posedge clk)
        if (valid) begin
            $display("conversion raw=%0d data=%0d at=%0.1f", raw, data, $realtime);
            frames++;
            if (frames == FRAMES) begin
                #(PERIOD);
                $fclose(inputs);
                $finish;
            end
        end

endmodule
