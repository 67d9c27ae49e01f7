`timescale 1ns / 1ps

module alkvern_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        load,
    input  logic        step,
    input  logic        add_low,
    input  logic        add_high,
    input  logic [11:0] raw,
    input  logic [11:0] offset,
    input  logic [13:0] gain,
    output logic [9:0]  result
);

    logic        gated_clk;
    logic [11:0] raw_bits;
    logic [11:0] offset_bits;
    logic        borrow;
    logic [14:0] partial_sum;
    logic [13:0] partial_carry;
    logic        low_carry;
    logic [11:0] raw_in;
    logic [11:0] offset_in;
    logic        difference_bit;
    logic [13:0] addend;
    logic [13:0] sum_bits;
    logic [13:0] carry_bits;
    logic [7:0]  low_total;
    logic [7:0]  high_total;

    alkvern_clock_gate clock_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (clear | load | step | add_low | add_high),
        .gated_clk(gated_clk)
    );

    // The load is also the first step. The sums are cleared a cycle ahead so
    // that the load selects only the operand bits.
    assign raw_in    = load ? raw : raw_bits;
    assign offset_in = load ? offset : offset_bits;

    // serial raw - offset, lsb first
    assign difference_bit = raw_in[0] ^ offset_in[0] ^ borrow;
    assign addend = difference_bit ? gain : 14'd0;

    // Shift-add in carry-save form keeps each step to one full adder. The sum
    // bit shifted out is a low product bit, which the rounding never needs.
    assign sum_bits   = partial_sum[13:0] ^ partial_carry ^ addend;
    assign carry_bits = (partial_sum[13:0] & partial_carry) | (partial_sum[13:0] & addend)
                        | (partial_carry & addend);

    // final add in two halves, the carry-in of one rounds at product bit 12
    assign low_total  = {1'b0, partial_sum[6:0]} + {1'b0, partial_carry[6:0]} + 8'd1;
    assign high_total = {1'b0, partial_sum[13:7]} + {1'b0, partial_carry[13:7]} + {7'd0, low_carry};

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            raw_bits      <= '0;
            offset_bits   <= '0;
            borrow        <= 1'b0;
            partial_sum   <= '0;
            partial_carry <= '0;
            low_carry     <= 1'b0;
        end else if (clear) begin
            borrow        <= 1'b0;
            partial_sum   <= '0;
            partial_carry <= '0;
            low_carry     <= 1'b0;
        end else if (add_low) begin
            partial_sum[6:0] <= low_total[6:0];
            low_carry        <= low_total[7];
        end else if (add_high) begin
            partial_sum[14:7] <= high_total;
        end else begin
            raw_bits      <= raw_in >> 1;
            offset_bits   <= offset_in >> 1;
            borrow        <= (~raw_in[0] & offset_in[0]) | (~(raw_in[0] ^ offset_in[0]) & borrow);
            partial_sum   <= {2'b00, sum_bits[13:1]};
            partial_carry <= carry_bits;
        end

    // product / 8192 rounded, then clamped; a borrow means raw < offset
    assign result = borrow ? 10'd0 : |partial_sum[14:11] ? 10'd1023 : partial_sum[10:1];

endmodule
