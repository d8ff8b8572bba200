// ---------------------------------------------------------------------------
// kc_gain_cal.sv    loop gain calibration through the pump trim
// ---------------------------------------------------------------------------

module kc_gain_cal (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        start,
    input  logic        abort,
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
    output logic [15:0] ncal
);

    localparam logic [3:0] DEFAULT_CODE = 4'd8;

    // The target difference is T0/k* = 1000/N counts (k* = 4.0 ps), so a
    // code fits when (N_CAL - N0)·N·g(code) is near 1000, with g the trim
    // gain against code 8. BOUND holds 4096·g at the geometric midpoints
    // between codes, then half a step outside code 0 and code 15.
    localparam logic [34:0] TARGET = 35'd4096000;

    function automatic logic [13:0] bound(input logic [4:0] index);
        case (index)
            5'd0:    bound = 14'd2015;
            5'd1:    bound = 14'd2217;
            5'd2:    bound = 14'd2439;
            5'd3:    bound = 14'd2679;
            5'd4:    bound = 14'd2942;
            5'd5:    bound = 14'd3237;
            5'd6:    bound = 14'd3560;
            5'd7:    bound = 14'd3911;
            5'd8:    bound = 14'd4296;
            5'd9:    bound = 14'd4726;
            5'd10:   bound = 14'd5198;
            5'd11:   bound = 14'd5710;
            5'd12:   bound = 14'd6272;
            5'd13:   bound = 14'd6899;
            5'd14:   bound = 14'd7589;
            5'd15:   bound = 14'd1832;
            default: bound = 14'd8348;
        endcase
    endfunction

    localparam logic [2:0] IDLE = 3'd0, BASE = 3'd1, PULSE = 3'd2, COMPARE = 3'd3, FINISH = 3'd4;

    logic [2:0]  state;
    logic [4:0]  index;
    logic [4:0]  code;
    logic [20:0] product;
    logic        low_out;
    logic        high_out;

    wire signed [16:0] difference = $signed({1'b0, window_count}) - $signed({1'b0, n0});
    wire        [34:0] scaled     = product * bound(index);
    wire               below      = scaled < TARGET;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            index          <= '0;
            code           <= '0;
            product        <= '0;
            low_out        <= 1'b0;
            high_out       <= 1'b0;
            window_request <= 1'b0;
            window_pulse   <= 1'b0;
            trim           <= DEFAULT_CODE;
            busy           <= 1'b0;
            done           <= 1'b0;
            flag           <= 1'b0;
            n0             <= '0;
            ncal           <= '0;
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
                    n0             <= window_count;
                    state          <= PULSE;
                    window_request <= 1'b1;
                    window_pulse   <= 1'b1;
                end

                // A difference of zero or less means no usable pump gain,
                // which is flagged with the strongest code.
                PULSE: if (window_done) begin
                    ncal     <= window_count;
                    index    <= '0;
                    code     <= '0;
                    low_out  <= 1'b0;
                    high_out <= 1'b0;
                    product  <= difference > 0 ? 21'(difference[15:0]) * 21'(n_value) : '0;
                    state    <= difference > 0 ? COMPARE : FINISH;
                    if (difference <= 0) begin
                        code     <= 5'd15;
                        high_out <= 1'b1;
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
        end
    end

endmodule
