// ---------------------------------------------------------------------------
// kc_regs.sv    synchronous register port
// ---------------------------------------------------------------------------

module kc_regs (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    // Commands and settings
    output logic [4:0]  n_value,
    output logic        n_write,
    output logic        cal_command,
    output logic        sample_command,
    output logic        sample_zero,
    output logic        hist_clear,
    output logic [1:0]  bin_shift,
    output logic [5:0]  hist_index,

    // Status
    input  logic        lock,
    input  logic        busy,
    input  logic        band_flag,
    input  logic        cal_flag,
    input  logic        acq_flag,
    input  logic        abort_flag,
    input  logic        command_done,
    input  logic        complete,
    input  logic [4:0]  band,
    input  logic [3:0]  trim,
    input  logic [7:0]  searches,
    input  logic [15:0] n0,
    input  logic [15:0] ncal,
    input  logic [15:0] dcal,
    input  logic [15:0] sample_pulse,
    input  logic [15:0] sample_base,
    input  logic [15:0] sample_d,
    input  logic [15:0] d_ss0,
    input  logic [15:0] reading,
    input  logic [5:0]  last_bin,
    input  logic [15:0] lock_time,
    input  logic [7:0]  hist_value
);

    // -----------------------------------------------------------------------
    // Address map
    // -----------------------------------------------------------------------

    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] NDIV    = 4'h1;
    localparam logic [3:0] STATUS  = 4'h2;
    localparam logic [3:0] BAND    = 4'h3;
    localparam logic [3:0] TRIM    = 4'h4;
    localparam logic [3:0] SEARCH  = 4'h5;
    localparam logic [3:0] HCFG    = 4'h6;
    localparam logic [3:0] SEL     = 4'h7;
    localparam logic [3:0] DATALO  = 4'h8;
    localparam logic [3:0] DATAHI  = 4'h9;

    localparam logic [4:0] N_RESET = 5'd16;
    localparam int         N_MIN   = 10;
    localparam int         N_MAX   = 20;

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------

    logic [6:0] select;

    // An N outside 10 to 20 is clamped, so that P stays within the
    // divider's 5 to 10.
    wire [4:0] n_clamped = reg_wdata[4:0] < 5'(N_MIN) ? 5'(N_MIN) :
                           reg_wdata[4:0] > 5'(N_MAX) ? 5'(N_MAX) : reg_wdata[4:0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n_value        <= N_RESET;
            n_write        <= 1'b0;
            cal_command    <= 1'b0;
            sample_command <= 1'b0;
            sample_zero    <= 1'b0;
            hist_clear     <= 1'b0;
            bin_shift      <= '0;
            select         <= '0;
        end else begin
            n_write        <= 1'b0;
            cal_command    <= 1'b0;
            sample_command <= 1'b0;
            hist_clear     <= 1'b0;

            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        cal_command    <= reg_wdata[0];
                        sample_command <= reg_wdata[1];
                        sample_zero    <= reg_wdata[2];
                        hist_clear     <= reg_wdata[3];
                    end
                    NDIV: begin
                        n_value <= n_clamped;
                        n_write <= 1'b1;
                    end
                    HCFG:    bin_shift <= reg_wdata[1:0];
                    SEL:     select    <= reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------

    assign hist_index = select[5:0];

    logic [15:0] word;
    wire         hist_select = select[6];
    wire  [3:0]  word_select = select[3:0];

    always_comb begin
        if (hist_select) word = {8'd0, hist_value};
        else case (word_select)
            4'd0:    word = n0;
            4'd1:    word = ncal;
            4'd2:    word = dcal;
            4'd3:    word = sample_pulse;
            4'd4:    word = sample_base;
            4'd5:    word = sample_d;
            4'd6:    word = d_ss0;
            4'd7:    word = reading;
            4'd8:    word = {10'd0, last_bin};
            4'd9:    word = lock_time;
            default: word = '0;
        endcase
    end

    wire [7:0] status = {complete, command_done, abort_flag, acq_flag, cal_flag, band_flag, busy, lock};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                NDIV:    reg_rdata <= {3'd0, n_value};
                STATUS:  reg_rdata <= status;
                BAND:    reg_rdata <= {3'd0, band};
                TRIM:    reg_rdata <= {4'd0, trim};
                SEARCH:  reg_rdata <= searches;
                HCFG:    reg_rdata <= {6'd0, bin_shift};
                SEL:     reg_rdata <= {1'b0, select};
                DATALO:  reg_rdata <= word[7:0];
                DATAHI:  reg_rdata <= word[15:8];
                default: reg_rdata <= '0;
            endcase
        end
    end

endmodule
