// ---------------------------------------------------------------------------
// kc_fb_count.sv    FB edge counter over REF-timed windows
// ---------------------------------------------------------------------------

module kc_fb_count (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        start,
    input  logic        long_window,
    output logic        idle,
    output logic        done,
    output logic [15:0] count
);

    localparam int SHORT_CYCLES = 64;
    localparam int LONG_CYCLES  = 4096;
    localparam int WAIT_CYCLES  = 32;

    // -----------------------------------------------------------------------
    // REF side, on the falling edge
    // -----------------------------------------------------------------------
    // The gate opens and closes half a REF period away from the rising edge,
    // where FB lands in lock, so a locked count is never one edge off.

    localparam logic [1:0] IDLE = 2'd0, GATE = 2'd1, HOLD = 2'd2;

    logic [1:0]  phase;
    logic [12:0] timer;
    logic        gate;
    logic [1:0]  toggle_sync;
    logic        toggle_seen;
    logic        fb_toggle;
    logic [2:0]  gate_sync;
    logic [15:0] fb_count;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            gate        <= 1'b0;
            toggle_sync <= '0;
            toggle_seen <= 1'b0;
            done        <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[0], fb_toggle};
            done        <= 1'b0;

            case (phase)
                IDLE: if (start) begin
                    phase       <= GATE;
                    gate        <= 1'b1;
                    timer       <= long_window ? 13'(LONG_CYCLES - 1) : 13'(SHORT_CYCLES - 1);
                    toggle_seen <= toggle_sync[1];
                end

                GATE: if (timer == 0) begin
                    phase <= HOLD;
                    gate  <= 1'b0;
                    timer <= 13'(WAIT_CYCLES);
                end else begin
                    timer <= timer - 1'b1;
                end

                // The FB side stops its count before it flips the toggle, so
                // the count is stable once the toggle is seen here. A stopped
                // FB returns a count of 0 after WAIT_CYCLES to avoid a hang.
                HOLD: if (toggle_sync[1] != toggle_seen) begin
                    phase <= IDLE;
                    done  <= 1'b1;
                end else if (timer == 0) begin
                    phase <= IDLE;
                    done  <= 1'b1;
                end else begin
                    timer <= timer - 1'b1;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // The count is taken only on the cycle that raises done, so it needs
    // no reset.
    wire handed  = phase == HOLD && toggle_sync[1] != toggle_seen;
    wire stopped = phase == HOLD && !handed && timer == 0;

    always_ff @(negedge ref_clk) begin
        if (handed)       count <= fb_count;
        else if (stopped) count <= '0;
    end

    assign idle = (phase == IDLE);

    // -----------------------------------------------------------------------
    // FB side
    // -----------------------------------------------------------------------
    // Reset releases without regard to FB. The gate synchroniser is low at
    // release, so no counter flop can change on the first FB edges.

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync <= '0;
            fb_toggle <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (!gate_sync[1] && gate_sync[2]) fb_toggle <= !fb_toggle;
        end
    end

    // The count stops with the gate and holds until the next window, so
    // the REF side takes it once the toggle arrives. It is loaded before
    // any use and needs no reset.
    //
    // The first counted edge is the third FB edge after the gate opens.
    // T0ARM rises on the same REF edge, and kc_div fires T0P on the second
    // FB rise after it, or on the third when T0ARM meets the arm latch as
    // it closes, so every counted FB cycle follows the test step.
    always_ff @(posedge fb) begin
        if (gate_sync[1] && !gate_sync[2])
            fb_count <= 16'd1;
        else if (gate_sync[1] && fb_count != 16'hffff)
            fb_count <= fb_count + 1'b1;
    end

endmodule
