// Directed testbench of lock_detector alone, fed edge counts and monitor flags from a file.
`timescale 1ns/1ps
module lock_detector_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        enable = 1'b0;
    logic [15:0] count = '0;
    logic        vi_hi = 1'b0;
    logic        vi_lo = 1'b0;
    logic        lock, lost_count, lost_vi_hi, lost_vi_lo;
    logic [7:0]  difference;
    logic [15:0] window_count;
    integer      handle, items, edges, high, low, on, step = 0;
    string       path;

    lock_detector dut (.clk, .rst_n, .enable, .count, .vi_hi, .vi_lo, .window(10'd16), .lock,
                       .lost_count, .lost_vi_hi, .lost_vi_lo, .difference, .window_count);

    always #8 clk = !clk;

    // Each line holds one cycle's edges, vi_hi, vi_lo and enable as the
    // detector sees them, so the flags here are already synchronised.
    initial begin
        if (!$value$plusargs("steps=%s", path)) $fatal(1, "no +steps file");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        while (!$feof(handle)) begin
            items = $fscanf(handle, "%d %d %d %d\n", edges, high, low, on);
            if (items != 4) $fatal(1, "unreadable line in %s", path);
            @(negedge clk);
            count = count + edges[15:0];
            vi_hi = high[0];
            vi_lo = low[0];
            enable = on[0];
            @(posedge clk);
            #1 $display("step %0d %0d %0d %0d %0d %0d", step, lock, $signed(difference), lost_count,
                        lost_vi_hi, lost_vi_lo);
            step += 1;
        end
        $finish;
    end

endmodule
