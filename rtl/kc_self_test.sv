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
                    hold_off       <= 1'b0;
                end

                default: window_state <= W_IDLE;
            endcase
        end
    end

    // The count stays put until the counter's next window, which starts
    // well after the users have taken it on window_done.
    assign window_count = count;

    assign tsel  = window_open && test_window;
    assign tdel  = window_open && test_window;
    assign ssarm = window_open && test_window && pulse_window;
    assign t0arm = window_open && !test_window && pulse_window;

    // =======================================================================
    // Sample pairs
    // =======================================================================

    localparam logic [2:0] S_IDLE = 3'd0, S_BASE = 3'd1, S_PULSE = 3'd2, S_READ = 3'd3,
                           S_BIN = 3'd4, S_STORE = 3'd5;

    logic [2:0] sample_state;
    logic       zero_sample;
    logic       stored;

    wire signed [15:0] shifted = $signed(reading) >>> bin_shift;
    wire signed [16:0] centred = $signed({shifted[15], shifted}) + 17'sd32;
    wire        [5:0]  bin     = centred < 0 ? 6'd0 : centred > 63 ? 6'd63 : centred[5:0];

    // Control
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_state <= S_IDLE;
            zero_sample  <= 1'b0;
            test_request <= 1'b0;
            test_pulse   <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
        end else begin
            test_request <= 1'b0;
            done         <= 1'b0;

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
                    sample_state <= S_PULSE;
                    test_request <= 1'b1;
                    test_pulse   <= 1'b1;
                end

                S_PULSE: if (window_done) sample_state <= S_READ;

                S_READ: begin
                    sample_state <= zero_sample ? S_IDLE : S_BIN;
                    busy         <= !zero_sample;
                    done         <= zero_sample;
                end

                S_BIN: sample_state <= S_STORE;

                S_STORE: if (stored) begin
                    sample_state <= S_IDLE;
                    busy         <= 1'b0;
                    done         <= 1'b1;
                end

                default: sample_state <= S_IDLE;
            endcase
        end
    end

    // Counts and reading
    // Data only, so cleared by the synchronised reset. D is not stored,
    // because it follows from the two counts.
    assign sample_d = sample_pulse - sample_base;

    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            sample_pulse <= '0;
            sample_base  <= '0;
            d_ss0        <= '0;
            reading      <= '0;
            last_bin     <= '0;
        end else if (!abort) begin
            if (sample_state == S_BASE && window_done) sample_base <= window_count;
            if (sample_state == S_PULSE && window_done) sample_pulse <= window_count;
            if (sample_state == S_READ) begin
                if (zero_sample) begin
                    d_ss0   <= sample_d;
                    reading <= '0;
                end else begin
                    reading <= sample_d - d_ss0;
                end
            end
            if (sample_state == S_BIN) last_bin <= bin;
        end
    end

    // =======================================================================
    // Histogram
    // =======================================================================
    // The 64 bins circulate through a ring of plain flip-flops, one stage a
    // REF cycle, and pass one incrementer, one clear and one read port at
    // its end. A bin is therefore written or read within 64 cycles, which
    // a sample pair of over 8000 cycles never notices, and the ring needs
    // no address decoder, bin multiplexer or reset pin.

    localparam int BINS   = 64;
    localparam int WIDTH  = 8;
    localparam int STAGES = BINS * WIDTH;

    logic [STAGES-1:0] ring;
    logic [5:0]        position;
    logic [6:0]        clear_left;

    wire       clearing = clear_left != '0;
    wire [7:0] end_bin  = ring[STAGES-1 -: WIDTH];
    assign     stored   = sample_state == S_STORE && !clearing && position == last_bin;
    wire [7:0] head     = clearing ? 8'd0 : stored && end_bin != 8'hff ? end_bin + 1'b1 : end_bin;

    // The clear runs for one whole turn after reset and after HCLEAR.
    // Reset holds it, so the ring fills with zeros while REF runs in reset.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            position   <= '0;
            clear_left <= 7'(BINS);
        end else begin
            position <= position + 1'b1;
            if (hist_clear)    clear_left <= 7'(BINS);
            else if (clearing) clear_left <= clear_left - 1'b1;
        end
    end

    always_ff @(posedge ref_clk) ring <= {ring[STAGES-WIDTH-1:0], head};

    // Read port
    always_ff @(posedge ref_clk) begin
        if (clearing)                     hist_value <= '0;
        else if (position == hist_index)  hist_value <= head;
    end

endmodule
