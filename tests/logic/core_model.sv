`timescale 1ns / 1ps

// Behavioural stand-in for the analog core: ideal ramp and comparator, a
// set-only start latch and a Vernier that reports F = 1 + floor(16 d / T) for a
// start d ahead of the stop edge, plus an edge-detector offset in steps
// (fine_offset). The thermometer settles 16 ns after the stop
// edge, so a read before stop + 4 finds the reset pattern.
module core_model #(
    parameter real PERIOD_NS    = 5.0,
    parameter real RAMP_PERIODS = 106.6667,
    parameter real STOP_DELAY   = 0.3,
    parameter real T_SETTLE     = 16.0
) (
    input  logic        clk,
    input  logic        trk,
    input  logic        ramp_rst,
    input  logic        arm,
    input  logic        vrst,
    input  logic [4:0]  ramp_code,
    output logic        stop,
    output logic [17:0] t
);

    localparam logic [17:0] T_INVERTED = 18'h2aaaa;

    real  vin = 0.0;
    real  held = 0.0;
    real  slope = 0.0;
    real  last_edge = 0.0;
    real  ramp_start = 0.0;
    real  arm_time = 0.0;
    real  start_time;
    real  delay;
    int   fine_offset = 0;
    bit   bubbles = 1'b0;
    bit   ramp_running = 1'b0;
    bit   started = 1'b0;
    int   fine;
    logic [17:0] latches;

    initial begin
        stop = 1'b0;
        t = T_INVERTED;
    end

    // hold on the falling track edge
    always @(negedge trk)
        held = vin;

    always @(posedge clk)
        last_edge = $realtime;

    // Ramp and arm times are taken from the clock edge that launched them, so
    // that the output delays of a gate netlist do not move the expected codes.
    always @(negedge ramp_rst) begin
        ramp_start = last_edge;
        slope = (1.0 + 0.01 * (real'(ramp_code) - 16.0)) / (RAMP_PERIODS * PERIOD_NS);
        ramp_running = 1'b1;
    end

    always @(posedge ramp_rst)
        ramp_running = 1'b0;

    always @(posedge arm)
        arm_time = last_edge;

    // start latch cleared only by vrst
    always @(posedge vrst) begin
        started = 1'b0;
        stop <= 1'b0;
        t <= T_INVERTED;
    end

    // stop launched by the first clock edge after the start
    always @(posedge clk)
        if (arm && !vrst && !started) begin
            if (held < 0.0)
                start_time = arm_time;
            else if (ramp_running)
                start_time = ramp_start + held / slope;
            else
                start_time = 1.0e30;
            if (start_time < arm_time)
                start_time = arm_time;

            if (start_time < $realtime) begin
                started = 1'b1;
                delay = $realtime - start_time;
                fine = 1 + $floor(16.0 * delay / PERIOD_NS) + fine_offset;
                fine = fine < 0 ? 0 : fine > 18 ? 18 : fine;
                latches = '0;
                for (int i = 0; i < 18; i++)
                    latches[i] = i < fine;
                if (bubbles && fine > 1 && fine < 18) begin
                    latches[fine - 1] = 1'b0;
                    latches[fine] = 1'b1;
                end
                stop <= #(STOP_DELAY) 1'b1;
                t <= #(T_SETTLE) latches ^ T_INVERTED;
            end
        end

endmodule
