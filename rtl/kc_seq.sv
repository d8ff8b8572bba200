// ---------------------------------------------------------------------------
// kc_seq.sv    start-up sequencer and search restarts
// ---------------------------------------------------------------------------

module kc_seq (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       n_write,
    input  logic       search_done,
    input  logic       search_flag,
    input  logic       timeout,
    input  logic       lost,
    input  logic       complete,
    input  logic       held_long,
    output logic       pwren,
    output logic       pre,
    output logic       bias_wait,
    output logic       closed,
    output logic       search_start,
    output logic       acquire,
    output logic       restart,
    output logic       settled,
    output logic       acq_flag,
    output logic [7:0] searches
);

    localparam int BIAS_CYCLES = 64;

    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, CLOSED = 3'd2, HOLD = 3'd3;

    logic [2:0] state;
    logic [5:0] bias_timer;
    logic       retry_left;

    // A restart spends the single retry. The retry comes back with a new N
    // or after lock has held 4096 cycles, so a loop that keeps losing lock
    // still ends in the flagged state.
    wire failure = state == CLOSED && (timeout || (lost && complete));
    wire begin_search = (state == BIAS && bias_timer == 6'(BIAS_CYCLES - 1)) ||
                        (n_write && state != BIAS) ||
                        (failure && retry_left);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= BIAS;
            bias_timer   <= '0;
            retry_left   <= 1'b1;
            pwren        <= 1'b0;
            search_start <= 1'b0;
            acquire      <= 1'b0;
            restart      <= 1'b0;
            acq_flag     <= 1'b0;
            searches     <= '0;
        end else begin
            pwren        <= 1'b1;
            search_start <= 1'b0;
            acquire      <= 1'b0;
            restart      <= 1'b0;

            if (n_write || held_long) retry_left <= 1'b1;

            if (begin_search) begin
                state        <= SEARCH;
                search_start <= 1'b1;
                restart      <= state != BIAS;
                if (searches != 8'hff) searches <= searches + 1'b1;
                if (n_write) acq_flag <= 1'b0;
                else if (failure) retry_left <= 1'b0;
            end else if (failure) begin
                state    <= HOLD;
                restart  <= 1'b1;
                acq_flag <= 1'b1;
            end else begin
                case (state)
                    BIAS: bias_timer <= bias_timer + 1'b1;

                    // A flagged search also cuts short a command that was
                    // waiting for lock, since none will come.
                    SEARCH: if (search_done) begin
                        state   <= search_flag ? HOLD : CLOSED;
                        acquire <= 1'b1;
                        restart <= search_flag;
                    end

                    default: ;
                endcase
            end
        end
    end

    assign pre       = state == SEARCH;
    assign bias_wait = state == BIAS;
    assign closed    = state == CLOSED || state == HOLD;
    assign settled   = state == CLOSED;

endmodule
