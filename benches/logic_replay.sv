`timescale 1ns / 1ps

module logic_replay;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [1:0]  waddr = '0;
    logic [13:0] wdata = '0;
    logic        stop = 1'b0;
    logic [17:0] t = '0;
    wire         trk, az, conv, ramp_rst, arm, vrst, bias_en, valid;
    wire  [4:0]  ramp_code;
    wire  [3:0]  stop_code;
    wire  [9:0]  data;
    wire  [11:0] raw;

    alkvern_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .waddr(waddr), .wdata(wdata),
        .stop(stop), .t(t),
        .trk(trk), .az(az), .conv(conv), .ramp_rst(ramp_rst), .arm(arm), .vrst(vrst),
        .bias_en(bias_en), .ramp_code(ramp_code), .stop_code(stop_code),
        .data(data), .valid(valid), .raw(raw)
    );

    string       path;
    string       dump;
    longint      from_ps;
    longint      to_ps;
    longint      time_ps;
    longint      now_ps = 0;
    integer      file;
    integer      fields;
    int          lines = 0;
    logic        clk_in, rst_n_in, en_in, we_in, stop_in;
    logic [1:0]  waddr_in;
    logic [13:0] wdata_in;
    logic [17:0] t_in;

    // dump window
    initial begin
        if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("vcd=%s", dump)
            || !$value$plusargs("from_ps=%d", from_ps) || !$value$plusargs("to_ps=%d", to_ps))
            $fatal(1, "usage: +inputs=FILE +vcd=FILE +from_ps=N +to_ps=N");
        #(from_ps * 1ps);
        $dumpfile(dump);
        $dumpvars(0, dut);
        #((to_ps - from_ps) * 1ps);
        $dumpflush;
        $display("replayed_lines = %0d", lines);
        $finish;
    end

    // replay, on a file already checked line by line
    initial begin
        #0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %b %b %b %b %b %b %b %b\n", time_ps, clk_in, rst_n_in, en_in, we_in,
                             waddr_in, wdata_in, stop_in, t_in);
            if (fields == -1)
                break;
            if (fields != 9)
                $fatal(1, "line %0d of %s read %0d fields", lines + 1, path, fields);
            if (time_ps < now_ps)
                $fatal(1, "line %0d of %s goes back in time", lines + 1, path);
            #((time_ps - now_ps) * 1ps);
            now_ps = time_ps;
            {clk, rst_n, en, we, waddr, wdata, stop, t}
                = {clk_in, rst_n_in, en_in, we_in, waddr_in, wdata_in, stop_in, t_in};
            lines++;
        end
        if (now_ps < to_ps)
            $fatal(1, "%s ends at %0d ps, before the window end", path, now_ps);
    end

endmodule
