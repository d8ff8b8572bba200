// ---------------------------------------------------------------------------
// kc_band_search.sv    binary band search at VPRE
// ---------------------------------------------------------------------------

module kc_band_search (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        start,
    input  logic        count_idle,
    input  logic        count_done,
    input  logic [15:0] count,
    output logic        count_start,
    output logic [4:0]  band,
    output logic        done,
    output logic        flag
);

    // FB counts over 64 REF cycles. TARGET is N·fref. A band whose count at
    // VPRE is below REACH_HIGH is taken as unable to reach the target at
    // the top of the fine window (12.5% above its VPRE frequency), and one
    // above REACH_LOW as unable to reach it at the bottom (3% below).
    localparam int TARGET       = 64;
    localparam int REACH_HIGH   = 57;
    localparam int REACH_LOW    = 66;
    localparam int SETTLE       = 4;
    localparam logic [4:0] RESET_BAND = 5'd16;

    localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, COUNTING = 3'd2, JUDGE = 3'd3, FINISH = 3'd4;

    // Band codes rise from the fastest band (0) to the slowest (31), so the
    // search works on the inverted code, whose frequency rises with it.
    logic [2:0]  state;
    logic [4:0]  speed;
    logic [2:0]  bit_index;
    logic        last_step;
    logic [15:0] last_count;
    logic [15:0] result;
    logic [2:0]  settle;
    logic        waiting;

    wire [4:0]  trial      = speed | (5'd1 << bit_index);
    wire        keep       = result <= 16'(TARGET);
    wire [4:0]  next_speed = keep ? trial : speed;
    wire [15:0] next_count = keep ? result : last_count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            speed       <= '0;
            bit_index   <= '0;
            last_step   <= 1'b0;
            settle      <= '0;
            waiting     <= 1'b0;
            band        <= RESET_BAND;
            done        <= 1'b0;
            flag        <= 1'b0;
            count_start <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_start <= 1'b0;
            if (count_done) waiting <= 1'b0;

            // A start in any state begins afresh. A window still in flight
            // keeps the counter busy, and its count is dropped.
            if (start) begin
                state      <= SETTLING;
                speed      <= '0;
                bit_index  <= 3'd4;
                last_step  <= 1'b0;
                settle     <= '0;
                flag       <= 1'b0;
                band       <= ~5'b10000;
            end else case (state)
                IDLE: ;

                SETTLING: begin
                    if (settle != 3'(SETTLE)) settle <= settle + 1'b1;
                    else if (count_idle && !waiting) begin
                        count_start <= 1'b1;
                        waiting     <= 1'b1;
                        state       <= COUNTING;
                    end
                end

                COUNTING: if (count_done) state <= JUDGE;

                JUDGE: begin
                    settle <= '0;
                    if (last_step) begin
                        flag  <= result > 16'(REACH_LOW);
                        state <= FINISH;
                    end else begin
                        speed      <= next_speed;
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                            band      <= ~(next_speed | (5'd1 << (bit_index - 1'b1)));
                            state     <= SETTLING;
                        end else if (next_speed == 5'd0) begin
                            // Every band but the slowest ran fast, so the
                            // slowest is counted in a sixth step.
                            last_step <= 1'b1;
                            band      <= 5'd31;
                            state     <= SETTLING;
                        end else begin
                            band  <= ~next_speed;
                            flag  <= next_speed == 5'd31 && next_count < 16'(REACH_HIGH);
                            state <= FINISH;
                        end
                    end
                end

                FINISH: begin
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Counts are loaded before any use, so they need no reset
    always_ff @(posedge ref_clk) begin
        if (start) last_count <= '0;
        else if (state == COUNTING && count_done) result <= count;
        else if (state == JUDGE && !last_step) last_count <= next_count;
    end

endmodule
