// ---------------------------------------------------------------------------
// kc_self_test.sv    measurement windows, sample pairs and histogram
// ---------------------------------------------------------------------------

module kc_self_test (
    input  logic        rst_n,
    input  logic        ref_clk,

    // Sample commands
    input  logic        start,
    input  logic        zero,
    input  logic        abort,
    input  logic        hist_clear,
    input  logic [1:0]  bin_shift,
    input  logic [5:0]  hist_index,
    output logic [7:0]  hist_value,
    output logic        busy,
    output logic        done,
    output logic [15:0] sample_pulse,
    output logic [15:0] sample_base,
    output logic [15:0] sample_d,
    output logic [15:0] d_ss0,
    output logic [15:0] reading,
    output logic [5:0]  last_bin,

    // Calibration windows
    input  logic        cal_request,
    input  logic        cal_pulse,
    output logic        window_done,
    output logic [15:0] window_count,

    // Loop and counter
    input  logic        ready,
    input  logic        count_idle,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic        hold_off,
    output logic        window_open,
    output logic        window_closing,
    output logic        ssarm,
    output logic        t0arm,
    output logic        tsel,
    output logic        tdel
);

    // =======================================================================
    // Window engine
    // =======================================================================

    localparam logic [1:0] W_IDLE = 2'd0, W_WAIT = 2'd1, W_OPEN = 2'd2;

    logic [1:0] window_state;
    logic       test_window;
    logic       pulse_window;
    logic       waiting;
    logic       test_request;
    logic       test_pulse;

    wire request = cal_request || test_request;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window_state   <= W_IDLE;
            test_window    <= 1'b0;
            pulse_window   <= 1'b0;
            waiting        <= 1'b0;
            count_start    <= 1'b0;
            hold_off       <= 1'b0;
            window_open    <= 1'b0;
            window_closing <= 1'b0;
            window_done    <= 1'b0;
            window_count   <= '0;
        end else begin
            count_start    <= 1'b0;
            window_closing <= 1'b0;
            window_done    <= 1'b0;
            if (count_done) waiting <= 1'b0;

            if (abort) begin
                window_state <= W_IDLE;
                hold_off     <= 1'b0;
                window_open  <= 1'b0;
            end else case (window_state)
                W_IDLE: if (request) begin
                    window_state <= W_WAIT;
                    test_window  <= test_request;
                    pulse_window <= test_request ? test_pulse : cal_pulse;
                    hold_off     <= 1'b1;
                end

                W_WAIT: if (ready && count_idle && !waiting) begin
                    window_state <= W_OPEN;
                    window_open  <= 1'b1;
                    count_start  <= 1'b1;
                    waiting      <= 1'b1;
                end

                W_OPEN: if (count_done && waiting) begin
                    window_state   <= W_IDLE;
                    window_open    <= 1'b0;
                    window_closing <= 1'b1;
                    window_done    <= 1'b1;
                    window_count   <= count;
                    hold_off       <= 1'b0;
                end

                default: window_state <= W_IDLE;
            endcase
        end
    end

    assign tsel  = window_open && test_window;
    assign tdel  = window_open && test_window;
    assign ssarm = window_open && test_window && pulse_window;
    assign t0arm = window_open && !test_window && pulse_window;

    // =======================================================================
    // Sample pairs
    // =======================================================================

    localparam logic [1:0] S_IDLE = 2'd0, S_BASE = 2'd1, S_PULSE = 2'd2, S_BIN = 2'd3;

    logic [1:0] sample_state;
    logic       zero_sample;
    logic       bin_write;

    wire signed [15:0] shifted = $signed(reading) >>> bin_shift;
    wire signed [15:0] centred = shifted + 16'sd32;
    wire        [5:0]  bin     = centred < 0 ? 6'd0 : centred > 63 ? 6'd63 : centred[5:0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_state <= S_IDLE;
            zero_sample  <= 1'b0;
            test_request <= 1'b0;
            test_pulse   <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            bin_write    <= 1'b0;
            sample_pulse <= '0;
            sample_base  <= '0;
            sample_d     <= '0;
            d_ss0        <= '0;
            reading      <= '0;
            last_bin     <= '0;
        end else begin
            test_request <= 1'b0;
            done         <= 1'b0;
            bin_write    <= 1'b0;

            if (abort) begin
                sample_state <= S_IDLE;
                busy         <= 1'b0;
            end else case (sample_state)
                S_IDLE: if (start) begin
                    sample_state <= S_BASE;
                    zero_sample  <= zero;
                    busy         <= 1'b1;
                    test_request <= 1'b1;
                    test_pulse   <= 1'b0;
                end

                S_BASE: if (window_done) begin
                    sample_base  <= window_count;
                    sample_state <= S_PULSE;
                    test_request <= 1'b1;
                    test_pulse   <= 1'b1;
                end

                S_PULSE: if (window_done) begin
                    sample_pulse <= window_count;
                    sample_d     <= window_count - sample_base;
                    if (zero_sample) begin
                        d_ss0        <= window_count - sample_base;
                        reading      <= '0;
                        sample_state <= S_IDLE;
                        busy         <= 1'b0;
                        done         <= 1'b1;
                    end else begin
                        reading      <= window_count - sample_base - d_ss0;
                        sample_state <= S_BIN;
                    end
                end

                S_BIN: begin
                    last_bin     <= bin;
                    bin_write    <= 1'b1;
                    sample_state <= S_IDLE;
                    busy         <= 1'b0;
                    done         <= 1'b1;
                end

                default: sample_state <= S_IDLE;
            endcase
        end
    end

    // =======================================================================
    // Histogram
    // =======================================================================

    logic [7:0] hist [64];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 64; i++) hist[i] <= '0;
        end else if (hist_clear) begin
            for (int i = 0; i < 64; i++) hist[i] <= '0;
        end else if (bin_write && hist[last_bin] != 8'hff) begin
            hist[last_bin] <= hist[last_bin] + 1'b1;
        end
    end

    assign hist_value = hist[hist_index];

endmodule
