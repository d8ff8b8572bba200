// ---------------------------------------------------------------------------
// kc_lock_detect.sv    lock, loss of lock and acquisition time-out
// ---------------------------------------------------------------------------

module kc_lock_detect (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        phok,
    input  logic        closed,
    input  logic        acquire,
    input  logic        hold_off,
    input  logic        count_idle,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic        lock,
    output logic        steady,
    output logic        complete,
    output logic        held_long,
    output logic        timeout,
    output logic        lost
);

    localparam int DECLARE_CYCLES = 32;
    localparam int LOW_CYCLES     = 4;
    localparam int STEADY_CYCLES  = 256;
    localparam int LONG_CYCLES    = 4096;
    localparam int TIMEOUT_CYCLES = 1024;
    localparam int COUNT_LOW      = 63;
    localparam int COUNT_HIGH     = 65;

    // PHOK synchroniser
    logic [1:0] phok_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) phok_sync <= '0;
        else        phok_sync <= {phok_sync[0], phok};
    end

    wire phok_ok = phok_sync[1];

    // -----------------------------------------------------------------------
    // Declaration and loss
    // -----------------------------------------------------------------------

    logic [5:0]  high_run;
    logic [2:0]  low_run;
    logic [12:0] held;
    logic        counting;
    logic [10:0] acq_timer;
    logic        acquiring;

    wire count_bad  = counting && count_done && (count < 16'(COUNT_LOW) || count > 16'(COUNT_HIGH));
    wire phok_lost  = !phok_ok && low_run == 3'(LOW_CYCLES - 1);
    wire lose       = lock && (phok_lost || count_bad);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            lock        <= 1'b0;
            high_run    <= '0;
            low_run     <= '0;
            held        <= '0;
            counting    <= 1'b0;
            count_start <= 1'b0;
            lost        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            lost        <= 1'b0;
            if (count_done) counting <= 1'b0;

            // Opening the loop drops the declared lock, because the FB
            // phase after a long open window bears no relation to REF.
            if (!closed || acquire) begin
                lock     <= 1'b0;
                high_run <= '0;
                low_run  <= '0;
                held     <= '0;
            end else if (!lock) begin
                high_run <= phok_ok ? high_run + 1'b1 : '0;
                if (phok_ok && high_run == 6'(DECLARE_CYCLES - 1)) begin
                    lock     <= 1'b1;
                    held     <= '0;
                    low_run  <= '0;
                end
            end else if (lose) begin
                lock     <= 1'b0;
                lost     <= 1'b1;
                high_run <= '0;
                low_run  <= '0;
            end else begin
                low_run <= phok_ok ? '0 : low_run + 1'b1;
                if (held != 13'(LONG_CYCLES)) held <= held + 1'b1;
            end

            // Loss-of-lock count windows, back to back while lock stands
            if (closed && lock && !lose && !counting && !count_start && count_idle && !hold_off) begin
                count_start <= 1'b1;
                counting    <= 1'b1;
            end
        end
    end

    assign steady    = lock && held >= 13'(STEADY_CYCLES);
    assign held_long = lock && held >= 13'(LONG_CYCLES);

    // -----------------------------------------------------------------------
    // Acquisition time-out
    // -----------------------------------------------------------------------
    // The timer runs from each loop closure until lock has held for 256
    // cycles, so a lock lost soon after its declaration still times out.

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            acquiring <= 1'b0;
            acq_timer <= '0;
            complete  <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            timeout <= 1'b0;
            if (acquire) begin
                acquiring <= 1'b1;
                acq_timer <= '0;
                complete  <= 1'b0;
            end else if (!closed) begin
                acquiring <= 1'b0;
                complete  <= 1'b0;
            end else if (acquiring) begin
                if (steady) begin
                    acquiring <= 1'b0;
                    complete  <= 1'b1;
                end else if (acq_timer == 11'(TIMEOUT_CYCLES - 1)) begin
                    acquiring <= 1'b0;
                    timeout   <= 1'b1;
                end else begin
                    acq_timer <= acq_timer + 1'b1;
                end
            end
        end
    end

endmodule
