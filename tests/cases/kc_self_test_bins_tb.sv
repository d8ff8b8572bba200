// ---------------------------------------------------------------------------
// kc_self_test_bins_tb.sv    bins of the largest positive readings
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module kc_self_test_bins_tb;

    logic        rst_n = 1'b0, ref_clk = 1'b0;
    logic        start = 1'b0, zero = 1'b0, abort = 1'b0, hist_clear = 1'b0;
    logic [1:0]  bin_shift = '0;
    logic [5:0]  hist_index = '0;
    logic [7:0]  hist_value;
    logic        busy, done;
    logic [15:0] sample_pulse, sample_base, sample_d, d_ss0, reading;
    logic [5:0]  last_bin;
    logic        cal_request = 1'b0, cal_pulse = 1'b0, window_done;
    logic [15:0] window_count;
    logic        ready = 1'b1, count_idle = 1'b1, count_done = 1'b0;
    logic [15:0] count = '0;
    logic        count_start, hold_off, window_open, window_closing, ssarm, t0arm, tsel, tdel;

    kc_self_test dut (.*);

    always #2 ref_clk = !ref_clk;

    // Counter stand-in, ten cycles a window
    int remaining = 0, next_count = 0;

    always @(posedge ref_clk) begin
        count_done <= 1'b0;
        if (count_start) begin
            count_idle <= 1'b0;
            remaining  <= 10;
        end else if (remaining == 1) begin
            count      <= 16'(next_count);
            count_done <= 1'b1;
            count_idle <= 1'b1;
            remaining  <= 0;
        end else if (remaining > 1) remaining <= remaining - 1;
    end

    task automatic sample(input int base, input int pulse, input logic is_zero);
        @(posedge ref_clk);
        next_count <= base;
        start <= 1'b1;
        zero  <= is_zero;
        @(posedge ref_clk) start <= 1'b0;
        while (dut.sample_state != 3'd2) @(posedge ref_clk);
        next_count <= pulse;
        while (!done) @(posedge ref_clk);
        @(negedge ref_clk);
    endtask

    initial begin
        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (70) @(posedge ref_clk);

        // Zero reading from a pair whose PULSE window saw no FB
        sample(16384, 0, 1'b1);
        $display("bins: zero %0d", $signed(d_ss0));

        // A small reading, then the two largest that the counts allow
        sample(16384, 5, 1'b0);
        $display("bins: reading %0d bin %0d", $signed(reading), last_bin);
        for (int pulse = 16340; pulse <= 16383; pulse += 43) begin
            sample(0, pulse, 1'b0);
            $display("bins: reading %0d bin %0d", $signed(reading), last_bin);
        end
        $finish;
    end

endmodule
