`timescale 1ns / 1ps

// Behavioural stand-in for the kit clock gate, for simulation only. Synthesis
// takes the cell from the Liberty file instead.
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable_latched;

    always_latch
        if (!CLK)
            enable_latched = GATE;

    assign GCLK = CLK & enable_latched;

endmodule
