// ---------------------------------------------------------------------------
// kc_gain_cal.sv    loop gain calibration through the pump trim
// ---------------------------------------------------------------------------

module kc_gain_cal (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        start,
    input  logic        abort,
    input  logic        search,
    input  logic [4:0]  n_value,
    input  logic        window_done,
    input  logic [15:0] window_count,
    output logic        window_request,
    output logic        window_pulse,
    output logic [3:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        flag,
    output logic [15:0] n0,
    output logic [15:0] ncal,
    output logic [15:0] dcal
);

    localparam logic [3:0] DEFAULT_CODE = 4'd8;

    // The target difference is T0/k* = 1000/N counts (k* = 4.0 ps), so a
    // code fits when (N_CAL - N0)·N·g(code) is near 1000, with g the trim
    // gain against code 8. Each limit is ceil(4096000 / (4096·g)) taken at
    // the geometric midpoint between two codes, then half a step outside
    // code 15 and code 0. A product P lies below a midpoint exactly when
    // P < limit, so one comparator walks the table.
    function automatic logic [11:0] limit(input logic [4:0] index);
        case (index)
            5'd0:    limit = 12'd2033;
            5'd1:    limit = 12'd1848;
            5'd2:    limit = 12'd1680;
            5'd3:    limit = 12'd1529;
            5'd4:    limit = 12'd1393;
            5'd5:    limit = 12'd1266;
            5'd6:    limit = 12'd1151;
            5'd7:    limit = 12'd1048;
            5'd8:    limit = 12'd954;
            5'd9:    limit = 12'd867;
            5'd10:   limit = 12'd788;
            5'd11:   limit = 12'd718;
            5'd12:   limit = 12'd654;
            5'd13:   limit = 12'd594;
            5'd14:   limit = 12'd540;
            5'd15:   limit = 12'd2236;
            default: limit = 12'd491;
        endcase
    endfunction

    localparam logic [2:0] IDLE = 3'd0, BASE = 3'd1, PULSE = 3'd2, CHECK = 3'd3, SCALE = 3'd4, COMPARE = 3'd5,
                           FINISH = 3'd6;

    logic [2:0]  state;
    logic [4:0]  index;
    logic [4:0]  code;
    logic        low_out;
    logic        high_out;
    logic [20:0] product;

    // Difference and scaling
    // N_CAL - N0 is scaled by N over N cycles of one adder, since nothing
    // in the calibration is urgent.
    wire [16:0] difference = {1'b0, ncal} - {1'b0, n0};
    wire        positive   = !difference[16] && difference[15:0] != '0;
    wire        below      = product < 21'(limit(index));

    assign dcal = difference[15:0];

    // Control
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            index          <= '0;
            code           <= '0;
            low_out        <= 1'b0;
            high_out       <= 1'b0;
            window_request <= 1'b0;
            window_pulse   <= 1'b0;
            trim           <= DEFAULT_CODE;
            busy           <= 1'b0;
            done           <= 1'b0;
            flag           <= 1'b0;
        end else begin
            done           <= 1'b0;
            window_request <= 1'b0;

            if (abort) begin
                state <= IDLE;
                busy  <= 1'b0;
            end else case (state)
                IDLE: if (start) begin
                    state          <= BASE;
                    busy           <= 1'b1;
                    flag           <= 1'b0;
                    trim           <= DEFAULT_CODE;
                    window_request <= 1'b1;
                    window_pulse   <= 1'b0;
                end

                BASE: if (window_done) begin
                    state          <= PULSE;
                    window_request <= 1'b1;
                    window_pulse   <= 1'b1;
                end

                PULSE: if (window_done) state <= CHECK;

                // A difference of zero or less means no usable pump gain,
                // which is flagged with the strongest code.
                CHECK: begin
                    index    <= '0;
                    code     <= positive ? 5'd0 : 5'd15;
                    low_out  <= 1'b0;
                    high_out <= !positive;
                    state    <= positive ? SCALE : FINISH;
                end

                SCALE: begin
                    index <= index + 1'b1;
                    if (index == n_value - 1'b1) begin
                        index <= '0;
                        state <= COMPARE;
                    end
                end

                COMPARE: begin
                    if (index < 5'd15)       code     <= code + 5'(below);
                    else if (index == 5'd15) low_out  <= !below;
                    else                     high_out <= below;
                    index <= index + 1'b1;
                    if (index == 5'd16) state <= FINISH;
                end

                FINISH: begin
                    trim  <= code[3:0];
                    flag  <= low_out || high_out;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase

            // A new search may pick another band, so the loop closes
            // at the default code again
            if (search) trim <= DEFAULT_CODE;
        end
    end

    // Counts and product
    // Data only, so cleared by the synchronised reset and kept off the
    // set-reset flip-flops.
    always_ff @(posedge ref_clk) begin
        if (!rst_n) begin
            n0   <= '0;
            ncal <= '0;
        end else if (!abort) begin
            if (state == BASE && window_done) n0 <= window_count;
            if (state == PULSE && window_done) ncal <= window_count;
        end
    end

    always_ff @(posedge ref_clk) begin
        if (state == CHECK) product <= '0;
        else if (state == SCALE) product <= product + 21'(dcal);
    end

endmodule
