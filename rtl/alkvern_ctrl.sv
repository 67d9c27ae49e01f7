`timescale 1ns / 1ps

module alkvern_ctrl (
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

    // frame cycles
    localparam logic [7:0] AZ_END        = 8'd30;
    localparam logic [7:0] TRACK_END     = 8'd32;
    localparam logic [7:0] CONV_START    = 8'd34;
    localparam logic [7:0] ARM_START     = 8'd36;
    localparam logic [7:0] RAMP_START    = 8'd38;
    localparam logic [7:0] RETURN_START  = 8'd145;
    localparam logic [7:0] WINDOW_END    = 8'd178;
    localparam logic [7:0] GROUPS_READY  = 8'd183;
    localparam logic [7:0] FINE_READY    = 8'd184;
    localparam logic [7:0] RAW_READY     = 8'd185;
    localparam logic [7:0] SUM_LOW       = 8'd197;
    localparam logic [7:0] SUM_HIGH      = 8'd198;
    localparam logic [7:0] LAST          = 8'd199;
    localparam logic [1:0] SETTLE_FRAMES = 2'd3;

    // trim addresses and reset values
    localparam logic [1:0]  ADDR_RAMP   = 2'd0;
    localparam logic [1:0]  ADDR_STOP   = 2'd1;
    localparam logic [1:0]  ADDR_OFFSET = 2'd2;
    localparam logic [1:0]  ADDR_GAIN   = 2'd3;
    localparam logic [4:0]  RAMP_RESET   = 5'd16;
    localparam logic [3:0]  STOP_RESET   = 4'd8;
    localparam logic [11:0] OFFSET_RESET = 12'd0;
    localparam logic [13:0] GAIN_RESET   = 14'd8192;

    // odd thermometer bits arrive inverted
    localparam logic [17:0] T_INVERTED = 18'h2aaaa;

    logic        en_meta;
    logic [7:0]  cycle;
    logic [7:0]  cycle_next;
    logic [1:0]  settle;
    logic        running;
    logic        running_next;
    logic        frame_start;
    logic        stop_seen;
    logic [3:0]  stop_delay;
    logic        ramp_done;
    logic        returning;
    logic        counting;
    logic        watching;
    logic        underflow;
    logic [7:0]  gray;
    logic [7:0]  gray_step;
    logic        gray_parity;
    logic [7:0]  count;
    logic [17:0] t_hold;
    logic [17:0] t_true;
    logic [8:0]  group_ones;
    logic [8:0]  groups;
    logic [5:0]  fine_term;
    logic [7:0]  coarse;
    logic [11:0] raw_sum;
    logic [11:0] raw_next;
    logic [9:0]  result;
    logic [4:0]  ramp_shadow;
    logic [3:0]  stop_shadow;
    logic [11:0] offset_shadow;
    logic [13:0] gain_shadow;
    logic [11:0] offset;
    logic [13:0] gain;
    logic        count_clk;
    logic        t_clk;
    logic        groups_clk;
    logic        fine_clk;
    logic        raw_clk;
    logic        data_clk;
    logic        shadow_clk;
    logic        trim_clk;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_meta <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            en_meta <= en;
            bias_en <= en_meta;
        end

    // frame counter and bias wait
    assign frame_start  = bias_en && cycle == LAST;
    assign cycle_next   = !bias_en ? LAST : frame_start ? 8'd0 : cycle + 8'd1;
    assign running_next = bias_en && (frame_start ? settle == SETTLE_FRAMES : running);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle   <= LAST;
            settle  <= 2'd0;
            running <= 1'b0;
        end else begin
            cycle   <= cycle_next;
            running <= running_next;
            if (!bias_en)
                settle <= 2'd0;
            else if (frame_start && settle != SETTLE_FRAMES)
                settle <= settle + 2'd1;
        end

    // stop window, cycles 36 to 178
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            watching <= 1'b0;
        else if (!running_next || cycle == WINDOW_END)
            watching <= 1'b0;
        else if (cycle == ARM_START - 8'd1)
            watching <= 1'b1;

    // Stop is sampled on the falling edge so that it lands in the same cycle as
    // the rising edge that launched it. The flag then freezes the Gray counter.
    // Only registered flags sit ahead of it, because this path has half a cycle.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            stop_seen <= 1'b0;
        else if (trk)
            stop_seen <= 1'b0;
        else if (stop && watching)
            stop_seen <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            stop_delay <= '0;
        else
            stop_delay <= {stop_delay[2:0], stop_seen};

    // The frame's stop handling ends five cycles after the stop. Without a stop
    // it waits for cycle 180, so that the decision is taken from a rising-edge
    // copy of the flag.
    assign ramp_done = stop_delay[3] || (cycle == WINDOW_END + 8'd1 && !stop_delay[0]);

    // analog controls, each set at the edge that starts its cycle
    //
    // The top plate would leave the rails if the bottom plate jumped from the
    // ramp's end to a new input while az is open. So az closes five cycles after
    // the stop, and the bottom plate rides the ramp up to about 1 V (cycle 145)
    // before conv opens and the ramp is reset. The track step at the next frame
    // start then moves the held top plate by at most 0.2 V up or 1.1 V down.
    // The core tracks and auto-zeroes through the bias wait for the same reason.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trk       <= 1'b0;
            az        <= 1'b0;
            conv      <= 1'b0;
            ramp_rst  <= 1'b1;
            arm       <= 1'b0;
            vrst      <= 1'b1;
            valid     <= 1'b0;
            returning <= 1'b0;
        end else if (!running_next) begin
            trk       <= bias_en;
            az        <= bias_en;
            conv      <= 1'b0;
            ramp_rst  <= 1'b1;
            arm       <= 1'b0;
            vrst      <= 1'b1;
            valid     <= 1'b0;
            returning <= 1'b0;
        end else if (frame_start) begin
            trk       <= 1'b1;
            az        <= 1'b1;
            conv      <= 1'b0;
            ramp_rst  <= 1'b1;
            arm       <= 1'b0;
            vrst      <= 1'b1;
            valid     <= 1'b0;
            returning <= 1'b0;
        end else begin
            if (cycle == AZ_END - 8'd1)
                az <= 1'b0;
            if (cycle == TRACK_END - 8'd1)
                trk <= 1'b0;
            if (cycle == CONV_START - 8'd1)
                conv <= 1'b1;
            if (cycle == LAST - 8'd1)
                valid <= 1'b1;

            // bottom plate return, then ramp reset a cycle later
            if (returning && cycle >= RETURN_START - 8'd1)
                conv <= 1'b0;
            if (returning && !conv)
                ramp_rst <= 1'b1;

            if (cycle == ARM_START - 8'd1) begin
                arm  <= 1'b1;
                vrst <= 1'b0;
            end else if (cycle == RAMP_START - 8'd1) begin
                ramp_rst <= 1'b0;
            end else if (ramp_done && arm) begin
                az        <= 1'b1;
                arm       <= 1'b0;
                vrst      <= 1'b1;
                returning <= 1'b1;
            end
        end

    // gray counter, cleared at the frame start and counting at edges 39 to 178
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            counting <= 1'b0;
        else if (!running_next || cycle == WINDOW_END - 8'd1)
            counting <= 1'b0;
        else if (cycle == RAMP_START - 8'd1)
            counting <= 1'b1;

    alkvern_clock_gate count_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (frame_start || (counting && !stop_seen)),
        .gated_clk(count_clk)
    );

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign count[i] = ^(gray >> i);
    end

    // The increment works on the Gray code itself to keep the binary carry out
    // of the step. Even parity toggles bit 0, odd parity the bit above the
    // lowest one.
    always_comb begin
        gray_step = 8'd1;
        if (gray_parity)
            for (int i = 7; i >= 0; i--)
                if (gray[i])
                    gray_step = i == 7 ? 8'h80 : 8'd1 << (i + 1);
    end

    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) begin
            gray        <= '0;
            gray_parity <= 1'b0;
        end else if (frame_start) begin
            gray        <= '0;
            gray_parity <= 1'b0;
        end else begin
            gray        <= gray ^ gray_step;
            gray_parity <= ~gray_parity;
        end

    // thermometer read four cycles after the stop
    alkvern_clock_gate t_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (running && stop_delay[2] && !stop_delay[3]),
        .gated_clk(t_clk)
    );

    always_ff @(posedge t_clk or negedge rst_n)
        if (!rst_n)
            t_hold <= '0;
        else
            t_hold <= t;

    // fine count over two cycles, bubbles tolerated
    assign t_true = t_hold ^ T_INVERTED;

    always_comb
        for (int group = 0; group < 3; group++)
            group_ones[3 * group +: 3] = 3'(t_true[6 * group])     + 3'(t_true[6 * group + 1])
                                       + 3'(t_true[6 * group + 2]) + 3'(t_true[6 * group + 3])
                                       + 3'(t_true[6 * group + 4]) + 3'(t_true[6 * group + 5]);

    alkvern_clock_gate groups_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (running && cycle == GROUPS_READY - 8'd1),
        .gated_clk(groups_clk)
    );

    always_ff @(posedge groups_clk or negedge rst_n)
        if (!rst_n)
            groups <= '0;
        else
            groups <= group_ones;

    alkvern_clock_gate fine_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (running && cycle == FINE_READY - 8'd1),
        .gated_clk(fine_clk)
    );

    // 17 - F, from -1 to 17, beside the binary count
    always_ff @(posedge fine_clk or negedge rst_n)
        if (!rst_n) begin
            fine_term <= '0;
            coarse    <= '0;
            underflow <= 1'b0;
        end else begin
            fine_term <= 6'd17 - 6'(groups[2:0]) - 6'(groups[5:3]) - 6'(groups[8:6]);
            coarse    <= count;
            underflow <= count == 8'd0 && groups == {3{3'd6}};
        end

    // raw = 16 C - F + 17
    assign raw_sum = {coarse, 4'b0000} + {{6{fine_term[5]}}, fine_term};

    // The count stops at 140, so only the floor needs a clamp. The stop flag is
    // taken from its rising-edge copy to keep the half-cycle path short.
    assign raw_next = !stop_delay[3] ? 12'hfff : underflow ? 12'd0 : raw_sum;

    alkvern_clock_gate raw_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (running && cycle == RAW_READY - 8'd1),
        .gated_clk(raw_clk)
    );

    always_ff @(posedge raw_clk or negedge rst_n)
        if (!rst_n)
            raw <= '0;
        else
            raw <= raw_next;

    // offset and gain correction, twelve steps from cycle 185
    alkvern_correct correct (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear   (running && cycle == FINE_READY - 8'd1),
        .load    (running && cycle == RAW_READY - 8'd1),
        .step    (running && cycle >= RAW_READY && cycle < SUM_LOW - 8'd1),
        .add_low (running && cycle == SUM_LOW - 8'd1),
        .add_high(running && cycle == SUM_HIGH - 8'd1),
        .raw     (raw_next),
        .offset  (offset),
        .gain    (gain),
        .result  (result)
    );

    alkvern_clock_gate data_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (running && cycle == LAST - 8'd1),
        .gated_clk(data_clk)
    );

    always_ff @(posedge data_clk or negedge rst_n)
        if (!rst_n)
            data <= '0;
        else
            data <= result;

    // trim writes land in shadows
    alkvern_clock_gate shadow_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (we),
        .gated_clk(shadow_clk)
    );

    always_ff @(posedge shadow_clk or negedge rst_n)
        if (!rst_n) begin
            ramp_shadow   <= RAMP_RESET;
            stop_shadow   <= STOP_RESET;
            offset_shadow <= OFFSET_RESET;
            gain_shadow   <= GAIN_RESET;
        end else
            case (waddr)
                ADDR_RAMP:   ramp_shadow   <= wdata[4:0];
                ADDR_STOP:   stop_shadow   <= wdata[3:0];
                ADDR_OFFSET: offset_shadow <= wdata[11:0];
                ADDR_GAIN:   gain_shadow   <= wdata[13:0];
            endcase

    // Live trims change only at a frame start. A write in the last cycle of a
    // frame bypasses its shadow, so that it is still taken at the next frame.
    alkvern_clock_gate trim_gate (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (frame_start),
        .gated_clk(trim_clk)
    );

    always_ff @(posedge trim_clk or negedge rst_n)
        if (!rst_n) begin
            ramp_code <= RAMP_RESET;
            stop_code <= STOP_RESET;
            offset    <= OFFSET_RESET;
            gain      <= GAIN_RESET;
        end else begin
            ramp_code <= we && waddr == ADDR_RAMP ? wdata[4:0] : ramp_shadow;
            stop_code <= we && waddr == ADDR_STOP ? wdata[3:0] : stop_shadow;
            offset    <= we && waddr == ADDR_OFFSET ? wdata[11:0] : offset_shadow;
            gain      <= we && waddr == ADDR_GAIN ? wdata[13:0] : gain_shadow;
        end

endmodule
