// ---------------------------------------------------------------------------
// kc_logic.sv    Katabatic-clock control logic
// ---------------------------------------------------------------------------

module kc_logic (
    input  logic       rstn,
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       phok,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic [3:0] p,
    output logic       s,
    output logic       pwren,
    output logic       pfden,
    output logic       cpen,
    output logic       pre,
    output logic       ssarm,
    output logic       tsel,
    output logic       tdel,
    output logic       t0arm,
    output logic       bfast,
    output logic       lock,
    output logic       flag
);

    // =======================================================================
    // Reset synchroniser
    // =======================================================================

    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn) reset_sync <= '0;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // =======================================================================
    // Blocks
    // =======================================================================

    logic [4:0]  n_value;
    logic        n_write, cal_command, sample_command, sample_zero, hist_clear;
    logic [1:0]  bin_shift;
    logic [5:0]  hist_index;
    logic [7:0]  hist_value;

    logic        count_idle, count_done;
    logic [15:0] count;
    logic        search_count_start, lock_count_start, window_count_start;

    logic        search_start, search_done, search_flag;
    logic        pwren_next, pre_next, bias_wait, closed, acquire, restart, settled, acq_flag;
    logic [7:0]  searches;

    logic        lock_declared, steady, complete, held_long, timeout, lost;

    logic        cal_start, cal_busy, cal_done, cal_flag, cal_request, cal_pulse;
    logic [15:0] n0, ncal, dcal;

    logic        sample_start, sample_busy, sample_done;
    logic [15:0] sample_pulse, sample_base, sample_d, d_ss0, reading;
    logic [5:0]  last_bin;
    logic        window_done, hold_off, window_open, window_closing;
    logic [15:0] window_count;
    logic        ssarm_next, t0arm_next, tsel_next, tdel_next;

    logic        busy, abort_flag, command_done;
    logic [15:0] lock_time;

    kc_regs regs (
        .rst_n, .ref_clk, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .n_value, .n_write, .cal_command, .sample_command, .sample_zero, .hist_clear,
        .bin_shift, .hist_index,
        .lock         (lock_declared),
        .busy         (busy),
        .band_flag    (search_flag),
        .cal_flag     (cal_flag),
        .acq_flag     (acq_flag),
        .abort_flag   (abort_flag),
        .command_done (command_done),
        .complete     (complete),
        .band, .trim, .searches, .n0, .ncal, .dcal, .sample_pulse, .sample_base, .sample_d,
        .d_ss0, .reading, .last_bin, .lock_time, .hist_value
    );

    kc_fb_count counter (
        .rst_n, .ref_clk, .fb,
        .start       (search_count_start || lock_count_start || window_count_start),
        .long_window (window_count_start),
        .idle        (count_idle),
        .done        (count_done),
        .count
    );

    kc_seq seq (
        .rst_n, .ref_clk, .n_write, .search_done, .search_flag, .timeout, .lost,
        .complete, .held_long,
        .pwren (pwren_next),
        .pre   (pre_next),
        .bias_wait,
        .closed, .search_start, .acquire, .restart, .settled, .acq_flag, .searches
    );

    kc_band_search band_search (
        .rst_n, .ref_clk,
        .start       (search_start),
        .count_idle, .count_done, .count,
        .count_start (search_count_start),
        .band,
        .done        (search_done),
        .flag        (search_flag)
    );

    kc_lock_detect lock_detect (
        .rst_n, .ref_clk, .phok,
        .closed      (closed && !window_open),
        .acquire     (acquire || window_closing),
        .hold_off,
        .count_idle, .count_done, .count,
        .count_start (lock_count_start),
        .lock        (lock_declared),
        .steady, .complete, .held_long, .timeout, .lost
    );

    kc_gain_cal gain_cal (
        .rst_n, .ref_clk,
        .start          (cal_start),
        .abort          (restart),
        .search         (search_start),
        .n_value,
        .window_done, .window_count,
        .window_request (cal_request),
        .window_pulse   (cal_pulse),
        .trim,
        .busy           (cal_busy),
        .done           (cal_done),
        .flag           (cal_flag),
        .n0, .ncal, .dcal
    );

    kc_self_test self_test (
        .rst_n, .ref_clk,
        .start        (sample_start),
        .zero         (sample_zero),
        .abort        (restart),
        .hist_clear, .bin_shift, .hist_index, .hist_value,
        .busy         (sample_busy),
        .done         (sample_done),
        .sample_pulse, .sample_base, .sample_d, .d_ss0, .reading, .last_bin,
        .cal_request, .cal_pulse, .window_done, .window_count,
        .ready        (steady && settled),
        .count_idle, .count_done, .count,
        .count_start  (window_count_start),
        .hold_off, .window_open, .window_closing,
        .ssarm        (ssarm_next),
        .t0arm        (t0arm_next),
        .tsel         (tsel_next),
        .tdel         (tdel_next)
    );

    // =======================================================================
    // Commands
    // =======================================================================

    // A sample needs the k_RES of the band it runs in, so it is refused
    // until the band has been calibrated since the last search.
    logic calibrated;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)            calibrated <= 1'b0;
        else if (search_start) calibrated <= 1'b0;
        else if (cal_done)     calibrated <= 1'b1;
    end

    wire  holding  = closed && !settled;
    wire  command  = cal_command || sample_command;
    wire  sampling = sample_command && !cal_command;
    wire  refused  = !busy && ((command && (holding || restart)) || (sampling && !calibrated));

    // A command written while another runs is ignored. One that meets a
    // restart is refused, because the restart would cut it short before
    // its block saw it.
    assign busy         = cal_busy || sample_busy;
    assign cal_start    = cal_command && !busy && !holding && !restart;
    assign sample_start = sampling && !busy && !holding && !restart && calibrated;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            abort_flag   <= 1'b0;
            command_done <= 1'b0;
        end else begin
            if (cal_start || sample_start) begin
                abort_flag   <= 1'b0;
                command_done <= 1'b0;
            end
            if (refused || (restart && busy)) begin
                abort_flag   <= 1'b1;
                command_done <= 1'b1;
            end
            if (cal_done || sample_done) command_done <= 1'b1;
        end
    end

    // =======================================================================
    // Lock time
    // =======================================================================

    // The count is data, so the synchronised reset clears it; the flag
    // that stops it is control.
    logic        lock_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)             lock_seen <= 1'b0;
        else if (lock_declared) lock_seen <= 1'b1;
    end

    always_ff @(posedge ref_clk) begin
        if (!rst_n)
            lock_time <= '0;
        else if (!lock_seen && !lock_declared && lock_time != 16'hffff)
            lock_time <= lock_time + 1'b1;
    end

    // =======================================================================
    // Outputs
    // =======================================================================
    // The analog controls change on the REF falling edge, together with the
    // counter gate, so each window opens and closes half a period away from
    // the FB edges of a locked loop. BFAST is high from reset to the edge
    // that ends the bias wait, the same edge that raises PRE.

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            bfast <= 1'b1;
            pwren <= 1'b0;
            pre   <= 1'b0;
            cpen  <= 1'b0;
            pfden <= 1'b0;
            ssarm <= 1'b0;
            t0arm <= 1'b0;
            tsel  <= 1'b0;
            tdel  <= 1'b0;
        end else begin
            bfast <= bias_wait;
            pwren <= pwren_next;
            pre   <= pre_next;
            cpen  <= closed && !window_open;
            pfden <= closed && !window_open;
            ssarm <= ssarm_next;
            t0arm <= t0arm_next;
            tsel  <= tsel_next;
            tdel  <= tdel_next;
        end
    end

    assign p    = n_value[4:1];
    assign s    = n_value[0];
    assign lock = lock_declared;
    assign flag = search_flag || cal_flag || acq_flag || abort_flag;

endmodule
