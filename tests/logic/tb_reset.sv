`timescale 1ns / 1ps

module tb_reset;

    `include "harness.svh"

    logic [51:0] unknown = '0;
    logic [51:0] outputs;

    assign outputs = {trk, az, conv, ramp_rst, arm, vrst, bias_en, ramp_code, stop_code,
                      data, valid, raw};

    task automatic check_known(input int count);
        repeat (count) begin
            @(negedge clk);
            for (int i = 0; i < 52; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
    endtask

    // rst_n is low from time zero with no falling edge, as under d_cosim
    initial begin
        int unknown_outputs;
        core.vin = 0.5;
        check_known(4);
        rst_n = 1'b1;
        check_known(4);

        en = 1'b1;
        check_known(1200);

        // reset in mid-frame must act at once
        @(posedge clk);
        #1;
        rst_n = 1'b0;
        #0.1;
        if (trk !== 1'b0 || conv !== 1'b0 || arm !== 1'b0 || valid !== 1'b0 || bias_en !== 1'b0
            || ramp_rst !== 1'b1 || vrst !== 1'b1 || data !== '0 || raw !== '0
            || ramp_code !== 5'd16 || stop_code !== 4'd8)
            fail("outputs not at their reset values while rst_n is low");
        check_known(4);
        rst_n = 1'b1;
        check_known(1200);

        unknown_outputs = 0;
        for (int i = 0; i < 52; i++)
            unknown_outputs += unknown[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            fail($sformatf("unknown output bits %b", unknown));
        finish_bench("reset");
    end

endmodule
