// ---------------------------------------------------------------------------
// kc_logic_reset_tb.sv    unknown output bits after reset
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module kc_logic_reset_tb;

    localparam int PERIOD       = 4000;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES   = 2000;

    logic       rstn, ref_clk, fb, phok, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [4:0] band;
    logic [3:0] trim, p;
    logic       s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, bfast, lock, flag;

    kc_logic dut (
        .rstn, .ref_clk, .fb, .phok, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .trim, .p, .s, .pwren, .pfden, .cpen, .pre, .ssarm, .tsel, .tdel, .t0arm,
        .bfast, .lock, .flag
    );

    wire [38:0] outputs = {reg_rdata, band, trim, p, s, pwren, pfden, cpen, pre, ssarm, tsel, tdel,
                           t0arm, bfast, lock, flag};

    function automatic int unknown_bits(input logic [38:0] value);
        int total = 0;
        for (int i = 0; i < 39; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
        return total;
    endfunction

    initial ref_clk = 1'b0;
    always #(PERIOD / 2) ref_clk = !ref_clk;

    // FB near the reference, so the counter domain runs as well
    initial fb = 1'b0;
    always #(PERIOD / 2 + 37) fb = !fb;

    logic [38:0] unknown_seen;
    int          in_reset;

    initial begin
        rstn      = 1'b0;
        phok      = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 4'h2;
        reg_wdata = 8'h00;

        // In reset: every bit known within RESET_CYCLES
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #1;
        in_reset = unknown_bits(outputs);
        $display("reset: unknown bits after %0d cycles in reset = %0d", RESET_CYCLES, in_reset);
        for (int i = 0; i < 39; i++) unknown_seen[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;

        // After release: every bit known on every cycle, the register port
        // swept across its addresses, with SEL stepped through the result
        // words and the histogram bins
        @(negedge ref_clk);
        rstn = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge ref_clk);
            reg_addr  = 4'(cycle);
            reg_we    = reg_addr == 4'h7;
            reg_wdata = 8'(cycle / 16);
            phok      = cycle > 600;
            for (int i = 0; i < 39; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_seen[i] = 1'b1;
        end
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
