`timescale 1ns / 1ps

module tb_trim;

    `include "harness.svh"

    localparam real VIN = 0.6;

    logic       trk_q = 1'b0;
    logic [4:0] ramp_q = 5'd16;
    logic [3:0] stop_q = 4'd8;

    // trims move only at the edge that starts a frame
    always @(posedge clk) begin
        #1;
        if ((ramp_code !== ramp_q || stop_code !== stop_q) && !(trk && !trk_q))
            fail($sformatf("trims moved to %0d and %0d outside a frame start", ramp_code, stop_code));
        trk_q = trk;
        ramp_q = ramp_code;
        stop_q = stop_code;
    end

    task automatic check_frame(input string name, input int ramp_setting, input int stop_setting,
                               input int offset, input int gain);
        bit seen;
        int raw_due, data_due;
        wait_valid(201, seen);
        raw_due = expected_raw(VIN, ramp_setting);
        data_due = expected_data(raw_due, offset, gain);
        if (!seen)
            fail($sformatf("%s: no valid", name));
        else if (ramp_code !== 5'(ramp_setting) || stop_code !== 4'(stop_setting))
            fail($sformatf("%s: trims %0d and %0d, due %0d and %0d", name, ramp_code, stop_code,
                           ramp_setting, stop_setting));
        else if (raw !== 12'(raw_due) || data !== 10'(data_due))
            fail($sformatf("%s: raw %0d data %0d, due %0d and %0d", name, raw, data, raw_due, data_due));
    endtask

    initial begin
        bit seen;
        core.vin = VIN;
        reset_and_enable();
        write_trim(2'd2, 14'd357);
        write_trim(2'd3, 14'd4915);
        wait_valid(1000, seen);
        if (!seen)
            fail("no first valid");

        // writes in mid-frame wait for the next frame
        repeat (100) @(negedge clk);
        write_trim(2'd0, 14'd20);
        write_trim(2'd1, 14'd3);
        write_trim(2'd2, 14'd300);
        write_trim(2'd3, 14'd5000);
        check_frame("frame of the write", 16, 8, 357, 4915);
        check_frame("next frame", 20, 3, 300, 5000);

        // last write to an address wins
        repeat (60) @(negedge clk);
        write_trim(2'd2, 14'd100);
        write_trim(2'd2, 14'd200);
        write_trim(2'd0, 14'd12);
        check_frame("frame of the second write", 20, 3, 300, 5000);
        check_frame("after the second write", 12, 3, 200, 5000);

        // a write in the last cycle of a frame is still taken at the next
        check_frame("before the late write", 12, 3, 200, 5000);
        write_trim(2'd0, 14'd9);
        check_frame("after the late write", 9, 3, 200, 5000);

        finish_bench("trim");
    end

endmodule
