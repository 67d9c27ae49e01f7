`timescale 1ns / 1ps

// The clock also runs while rst_n is low. A simulator that starts with rst_n
// already low sees no reset edge, and the gated flops are then reset by a clock
// edge instead.
module alkvern_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic gated_clk
);

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK (clk),
        .GATE(enable | ~rst_n),
        .GCLK(gated_clk)
    );

endmodule
