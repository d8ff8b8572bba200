// ---------------------------------------------------------------------------
// kc_host.sv    register-port agent for simulation
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

`ifndef KC_CASE
`define KC_CASE cold
`endif
`ifndef KC_N
`define KC_N 16
`endif
`define KC_STRING(x) `"x`"

module kc_host (
    input  logic       rstn,
    input  logic       ref_clk,
    input  logic [7:0] reg_rdata,
    output logic       reg_we,
    output logic [3:0] reg_addr,
    output logic [7:0] reg_wdata,
    output logic [1:0] off,
    output logic       leak,
    output logic       kick,
    output logic       reset_request,
    output logic       done
);

    localparam string SCENARIO = `KC_STRING(`KC_CASE);
    localparam int    N        = `KC_N;

    // Registers
    localparam logic [3:0] CTRL = 4'h0, NDIV = 4'h1, STATUS = 4'h2, BAND = 4'h3, TRIM = 4'h4,
                           SEARCH = 4'h5, HCFG = 4'h6, SEL = 4'h7, DATALO = 4'h8, DATAHI = 4'h9;

    // Status bits
    localparam int LOCK = 0, BUSY = 1, BAND_FLAG = 2, CAL_FLAG = 3, ACQ_FLAG = 4,
                   ABORT = 5, DONE = 6, COMPLETE = 7;

    // Words behind SEL
    localparam int W_N0 = 0, W_NCAL = 1, W_PULSE = 3, W_BASE = 4, W_D = 5, W_READING = 7, W_BIN = 8,
                   W_HIST = 64;

    // A histogram word follows SEL within one turn of the bin ring
    localparam int HIST_WAIT = 66;

    // Cycle limits of each wait
    localparam int LOCK_LIMIT    = 8000;
    localparam int COMMAND_LIMIT = 40000;
    localparam int RECOVER_LIMIT = 12000;

    int   cycle;
    logic failed;
    int   sample_bin[4];

    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn) cycle <= 0;
        else       cycle <= cycle + 1;
    end

    // =======================================================================
    // Register access
    // =======================================================================
    // Read data is registered, so a value read after edge k shows the
    // state that the logic held before edge k.

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(posedge ref_clk);
        reg_we    <= 1'b1;
        reg_addr  <= address;
        reg_wdata <= data;
        @(posedge ref_clk);
        reg_we    <= 1'b0;
        reg_addr  <= STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(posedge ref_clk);
        reg_addr <= address;
        @(posedge ref_clk);
        @(posedge ref_clk);
        @(negedge ref_clk);
        data = reg_rdata;
        reg_addr <= STATUS;
    endtask

    task automatic read_word(input int index, output int value);
        logic [7:0] low, high;
        write_register(SEL, 8'(index));
        read_register(DATALO, low);
        read_register(DATAHI, high);
        value = {high, low};
    endtask

    task automatic read_signed(input int index, output int value);
        int raw;
        read_word(index, raw);
        value = raw >= 32768 ? raw - 65536 : raw;
    endtask

    task automatic read_hist(input int bin, output int value);
        logic [7:0] low;
        write_register(SEL, 8'(W_HIST + bin));
        repeat (HIST_WAIT) @(posedge ref_clk);
        read_register(DATALO, low);
        value = low;
    endtask

    // Poll STATUS every cycle until a bit of the mask is set. The cycle
    // returned is the edge at which the logic set it.
    task automatic wait_status(input logic [7:0] mask, input int limit, input string what,
                               output logic [7:0] status, output int at);
        int start;
        start = cycle;
        @(posedge ref_clk);
        reg_addr <= STATUS;
        @(posedge ref_clk);
        forever begin
            @(negedge ref_clk);
            status = reg_rdata;
            at     = cycle - 1;
            if ((status & mask) != 0) break;
            if (cycle - start > limit) begin
                $display("host: error no %s within %0d cycles", what, limit);
                failed = 1'b1;
                break;
            end
        end
    endtask

    function automatic int bit_of(input logic [7:0] status, input int index);
        return int'(status[index]);
    endfunction

    // =======================================================================
    // Steps
    // =======================================================================

    task automatic cold_start();
        logic [7:0] status, value;
        int at, searches;
        write_register(NDIV, 8'(N));
        wait_status(8'(1 << LOCK | 1 << BAND_FLAG | 1 << ACQ_FLAG), LOCK_LIMIT, "lock or flag", status, at);
        if (failed) return;
        if (status[LOCK]) $display("host: lock_cycle = %0d", at);
        else              $display("host: flag_cycle = %0d", at);
        read_register(BAND, value);
        $display("host: band = %0d", value);
        $display("host: band_flag = %0d", bit_of(status, BAND_FLAG));
        $display("host: acq_flag = %0d", bit_of(status, ACQ_FLAG));
        read_register(SEARCH, value);
        $display("host: searches = %0d", value);
    endtask

    task automatic calibrate();
        logic [7:0] status, value;
        int at, start, n0, ncal;
        start = cycle;
        write_register(CTRL, 8'h01);
        wait_status(8'(1 << DONE), COMMAND_LIMIT, "end of calibration", status, at);
        if (failed) return;
        read_word(W_N0, n0);
        read_word(W_NCAL, ncal);
        read_register(TRIM, value);
        $display("host: n0 = %0d", n0);
        $display("host: ncal = %0d", ncal);
        $display("host: trim = %0d", value);
        $display("host: cal_flag = %0d", bit_of(status, CAL_FLAG));
        $display("host: cal_abort = %0d", bit_of(status, ABORT));
        $display("host: cal_cycles = %0d", at - start);
    endtask

    task automatic sample(input int offset);
        logic [7:0] status;
        int at, pulse, base, difference, reading, bin;
        off <= 2'(offset);
        write_register(CTRL, offset == 0 ? 8'h06 : 8'h02);
        wait_status(8'(1 << DONE), COMMAND_LIMIT, "end of sample", status, at);
        off <= 2'd0;
        if (failed) return;
        read_word(W_PULSE, pulse);
        read_word(W_BASE, base);
        read_signed(W_D, difference);
        if (offset == 0) begin
            $display("host: sample0 = %0d", pulse);
            $display("host: base0 = %0d", base);
            $display("host: d_ss0 = %0d", difference);
        end else begin
            read_signed(W_READING, reading);
            read_word(W_BIN, bin);
            sample_bin[offset] = bin;
            $display("host: sample%0d = %0d", offset, pulse);
            $display("host: base%0d = %0d", offset, base);
            $display("host: d%0d = %0d", offset, difference);
            $display("host: reading%0d = %0d", offset, reading);
            $display("host: bin%0d = %0d", offset, bin);
        end
        $display("host: abort%0d = %0d", offset, bit_of(status, ABORT));
    endtask

    // Bins of 8 counts, so that readings of 1 to 3 T0 land apart. The
    // histogram, cleared by reset, is read back, then cleared and read
    // again.
    task automatic self_test();
        int count;
        write_register(HCFG, 8'd3);
        for (int offset = 0; offset <= 3 && !failed; offset++) sample(offset);
        if (failed) return;
        for (int offset = 1; offset <= 3; offset++) begin
            read_hist(sample_bin[offset], count);
            $display("host: hist%0d = %0d", offset, count);
        end
        read_hist(32, count);
        $display("host: hist_zero = %0d", count);
        write_register(CTRL, 8'h08);
        read_hist(sample_bin[1], count);
        $display("host: hist_cleared = %0d", count);
    endtask

    // A sample before the band is calibrated, which must be refused
    task automatic refused_sample(input string key);
        logic [7:0] status;
        int at;
        write_register(CTRL, 8'h02);
        wait_status(8'(1 << DONE), COMMAND_LIMIT, "end of refused sample", status, at);
        if (failed) return;
        $display("host: %s = %0d", key, bit_of(status, ABORT));
    endtask

    // Samples refused after lock and after a new search, and taken after
    // the calibration between them
    task automatic refusals();
        logic [7:0] status;
        int at;
        refused_sample("refused_lock");
        if (!failed) calibrate();
        if (!failed) sample(0);
        if (failed) return;
        write_register(NDIV, 8'(N));
        repeat (8) @(posedge ref_clk);
        wait_status(8'(1 << COMPLETE | 1 << BAND_FLAG | 1 << ACQ_FLAG), LOCK_LIMIT, "second lock", status, at);
        if (failed) return;
        $display("host: relock_flags = %0d", status[5:2]);
        refused_sample("refused_search");
    endtask

    // CAL written in the bias wait, before a search that ends flagged
    task automatic flagged_cal();
        logic [7:0] status;
        int at;
        write_register(NDIV, 8'(N));
        write_register(CTRL, 8'h01);
        wait_status(8'(1 << DONE), COMMAND_LIMIT, "end of calibration after a flagged search", status, at);
        if (failed) return;
        $display("host: band_flag = %0d", bit_of(status, BAND_FLAG));
        $display("host: flagged_cal_abort = %0d", bit_of(status, ABORT));
    endtask

    // NDIV and CAL on consecutive edges, so that the CAL meets the restart
    task automatic restart_command();
        logic [7:0] status;
        int at;
        @(posedge ref_clk);
        reg_we    <= 1'b1;
        reg_addr  <= NDIV;
        reg_wdata <= 8'(N);
        @(posedge ref_clk);
        reg_addr  <= CTRL;
        reg_wdata <= 8'h01;
        @(posedge ref_clk);
        reg_we    <= 1'b0;
        reg_addr  <= STATUS;
        wait_status(8'(1 << DONE), COMMAND_LIMIT, "end of the command at the restart", status, at);
        if (failed) return;
        $display("host: restart_abort = %0d", bit_of(status, ABORT));
    endtask

    // Trim after a new search that follows a calibration
    task automatic search_after_cal();
        logic [7:0] status, value;
        int at;
        write_register(NDIV, 8'(N - 5));
        repeat (8) @(posedge ref_clk);
        wait_status(8'(1 << COMPLETE | 1 << BAND_FLAG | 1 << ACQ_FLAG), LOCK_LIMIT, "lock after the new search", status, at);
        if (failed) return;
        read_register(TRIM, value);
        $display("host: trim_relock = %0d", value);
    endtask

    // Reset asserted while locked, then a new start from the bias wait
    task automatic reset_in_lock();
        logic [7:0] status;
        int at;
        reset_request <= 1'b1;
        @(negedge rstn);
        reset_request <= 1'b0;
        @(posedge rstn);
        repeat (3) @(posedge ref_clk);
        write_register(NDIV, 8'(N));
        wait_status(8'(1 << LOCK | 1 << BAND_FLAG | 1 << ACQ_FLAG), LOCK_LIMIT, "lock after the second reset", status, at);
        if (failed) return;
        $display("host: relock_cycle = %0d", at);
    endtask

    task automatic lose_lock();
        logic [7:0] status;
        int at, declared, lost_at;
        wait_status(8'(1 << LOCK), LOCK_LIMIT, "lock", status, declared);
        if (failed) return;
        while (cycle < declared + 100) @(posedge ref_clk);
        @(posedge ref_clk);
        kick <= 1'b1;
        $display("host: kick_cycle = %0d", cycle);
        @(posedge ref_clk);
        kick <= 1'b0;

        // Loss of lock, then recovery or the flag
        lost_at = -1;
        forever begin
            @(negedge ref_clk);
            status = reg_rdata;
            if (!status[LOCK] && lost_at < 0) lost_at = cycle - 1;
            if (status[ACQ_FLAG] || (lost_at >= 0 && status[COMPLETE])) break;
            if (cycle - declared > RECOVER_LIMIT) break;
        end
        $display("host: lost = %0d", lost_at >= 0);
        if (lost_at >= 0) $display("host: lost_cycle = %0d", lost_at);
        $display("host: recovered = %0d", bit_of(status, COMPLETE));
        $display("host: end_cycle = %0d", cycle - 1);
        $display("host: acq_flag = %0d", bit_of(status, ACQ_FLAG));
    endtask

    task automatic finish();
        logic [7:0] status, value;
        read_register(SEARCH, value);
        $display("host: searches_end = %0d", value);
        read_register(STATUS, status);
        $display("host: flags_end = %0d", status[5:2]);
        $display("host: done");
        done <= 1'b1;
    endtask

    // =======================================================================
    // Scenario
    // =======================================================================

    initial begin
        reg_we        = 1'b0;
        reg_addr      = STATUS;
        reg_wdata     = 8'd0;
        off           = 2'd0;
        leak          = 1'b0;
        kick          = 1'b0;
        reset_request = 1'b0;
        done          = 1'b0;
        failed        = 1'b0;

        // The logic holds its own reset for two more edges after release
        @(posedge rstn);
        repeat (3) @(posedge ref_clk);

        case (SCENARIO)
            "cold":     cold_start();
            "cal":      begin cold_start(); if (!failed) calibrate(); end
            "selftest": begin cold_start(); if (!failed) calibrate(); if (!failed) self_test(); end
            "leakstep": begin
                cold_start();
                if (!failed) calibrate();
                leak <= 1'b1;
                if (!failed) self_test();
            end
            "refusal":  begin cold_start(); if (!failed) refusals(); end
            "flagcal":  flagged_cal();
            "restart":  begin cold_start(); if (!failed) calibrate(); if (!failed) restart_command(); end
            "reset":    begin cold_start(); if (!failed) reset_in_lock(); end
            "research": begin cold_start(); if (!failed) calibrate(); if (!failed) search_after_cal(); end
            "lostlock": begin
                write_register(NDIV, 8'(N));
                lose_lock();
            end
            default: begin
                $display("host: error unknown case %s", SCENARIO);
                failed = 1'b1;
            end
        endcase
        finish();
    end

endmodule
