`timescale 1ns / 1ps

module tb_convert;

    `include "harness.svh"

    localparam int OFFSET = 89;
    localparam int GAIN = 4915;
    localparam int RANDOM_INPUTS = 40;

    real inputs[$];
    real offset_inputs[] = '{-0.05, -0.05, 0.0, 0.0, 0.6, 0.6, 1.46875, 1.46875};
    int  frame_cycle = -1;
    int  stop_cycle = -1;
    int  checked_frames = 0;
    logic trk_q = 1'b0, az_q = 1'b0, conv_q = 1'b0, arm_q = 1'b0, vrst_q = 1'b1;
    logic ramp_rst_q = 1'b1, valid_q = 1'b0, stop_q = 1'b0;

    // frame sequence against the trk rise
    task automatic expect_at(input string name, input int due);
        if (frame_cycle != due)
            fail($sformatf("%s at frame cycle %0d, due %0d", name, frame_cycle, due));
    endtask

    // A frame starts with trk rising while az holds the top plate. The first
    // frame follows the bias wait, where trk is already high, so the count is
    // also taken up at its trk fall.
    always @(posedge clk) begin
        #1;
        if (trk && !trk_q && az_q) begin
            if (frame_cycle >= 0 && frame_cycle != 199)
                fail($sformatf("frame of %0d cycles", frame_cycle + 1));
            frame_cycle = 0;
            stop_cycle = -1;
        end else if (frame_cycle >= 0)
            frame_cycle++;
        else if (trk_q && !trk)
            frame_cycle = 32;

        if (frame_cycle >= 0) begin
            if (az_q && !az) expect_at("az fall", 30);
            if (trk_q && !trk) expect_at("trk fall", 32);
            if (conv && !conv_q) expect_at("conv rise", 34);
            if (arm && !arm_q) expect_at("arm rise", 36);
            if (vrst_q && !vrst) expect_at("vrst fall", 36);
            if (ramp_rst_q && !ramp_rst) expect_at("ramp_rst fall", 38);
            // a stop after cycle 178 is ignored
            if (stop && !stop_q && frame_cycle <= 178) stop_cycle = frame_cycle;
            if (arm_q && !arm) expect_at("arm fall", done_cycle());
            if (az && !az_q) expect_at("az rise", done_cycle());
            if (!vrst_q && vrst) expect_at("vrst rise", done_cycle());
            if (conv_q && !conv) expect_at("conv fall", return_cycle());
            if (!ramp_rst_q && ramp_rst) expect_at("ramp_rst rise", return_cycle() + 1);
            if (valid && !valid_q) expect_at("valid rise", 199);
            if (valid_q && !valid) expect_at("valid fall", 0);
            if (trk && conv) fail("trk and conv both high");
            if (conv && ramp_rst && frame_cycle > 38) fail("ramp reset with the bottom plate on the ramp");
            if (!az && frame_cycle > 30 && frame_cycle < 199 && frame_cycle > done_cycle())
                fail("az open after the stop");
        end

        {trk_q, az_q, conv_q, arm_q, vrst_q, ramp_rst_q, valid_q, stop_q}
            = {trk, az, conv, arm, vrst, ramp_rst, valid, stop};
    end

    // stop + 5, or 180 without a stop
    function automatic int done_cycle();
        return stop_cycle < 0 ? 180 : stop_cycle + 5;
    endfunction

    // bottom plate leaves the ramp a cycle after that, and never before cycle 145
    function automatic int return_cycle();
        return done_cycle() + 1 > 145 ? done_cycle() + 1 : 145;
    endfunction

    task automatic check_frame(input real vin);
        int  raw_due, data_due;
        real ideal;
        raw_due = due_raw();
        data_due = expected_data(raw_due, OFFSET, GAIN);
        ideal = (vin - 0.2) * 1024.0;
        if (raw !== 12'(raw_due) || data !== 10'(data_due))
            fail($sformatf("vin %.5f: raw %0d data %0d, due %0d and %0d", vin, raw, data, raw_due, data_due));
        if (fine_offset == 0 && vin >= 0.2 && vin <= 1.19
            && (real'(data) - ideal > 1.5 || ideal - real'(data) > 1.5))
            fail($sformatf("vin %.5f: data %0d, ideal %.2f", vin, data, ideal));
        if (vin > 1.25 && data !== 10'd1023)
            fail($sformatf("vin %.5f above the span: data %0d", vin, data));
        checked_frames++;
    endtask

    initial begin
        bit   seen;
        int   state;
        state = 12345;
        // 1.46875 V is launched by edge 178, the last one counted, and 1.470625 V
        // by edge 179, which is ignored. Overloads are followed by inputs in the span.
        inputs = '{0.0, 0.2003, 0.25, 0.5, 0.7771, 1.0, 1.1999, 1.30, -0.05, 0.1, 1.35, 1.8, 0.5,
                  1.98, 0.2003, 1.46875, 1.470625, 0.7771};
        for (int i = 0; i < RANDOM_INPUTS; i++) begin
            state = (state * 1103515245 + 12345) & 32'h7fffffff;
            inputs.push_back(0.15 + 1.1 * real'(state) / 2147483648.0);
        end

        reset_and_enable();
        write_trim(2'd2, 14'(OFFSET));
        write_trim(2'd3, 14'(GAIN));

        core.vin = inputs[0];
        wait_valid(1000, seen);
        for (int i = 0; i < inputs.size(); i++) begin
            if (!seen) begin
                fail($sformatf("no valid for vin %.5f", inputs[i]));
                break;
            end
            check_frame(inputs[i]);
            if (i + 1 < inputs.size()) begin
                core.vin = inputs[i + 1];
                bubbles = (i % 2) == 0;
                wait_valid(201, seen);
            end
        end

        // edge-detector offset of one step either way, F = 18 at C = 0 included
        foreach (offset_inputs[i]) begin
            core.vin = offset_inputs[i];
            fine_offset = i % 2 == 0 ? 1 : -1;
            wait_valid(201, seen);
            if (!seen)
                fail($sformatf("no valid for vin %.5f", offset_inputs[i]));
            else
                check_frame(offset_inputs[i]);
        end

        if (checked_frames != inputs.size() + offset_inputs.size())
            fail($sformatf("%0d of %0d frames checked", checked_frames,
                           inputs.size() + offset_inputs.size()));
        finish_bench("convert");
    end

endmodule
