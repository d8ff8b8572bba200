// ---------------------------------------------------------------------------
// kc_logic_chatty.sv    stand-in logic that locks and prints filler
// ---------------------------------------------------------------------------

module kc_logic (
    input  logic       rstn,
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       phok,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic [3:0] p,
    output logic       s,
    output logic       pwren,
    output logic       pfden,
    output logic       cpen,
    output logic       pre,
    output logic       ssarm,
    output logic       tsel,
    output logic       tdel,
    output logic       t0arm,
    output logic       bfast,
    output logic       lock,
    output logic       flag
);

    // Every register reads as STATUS with LOCK set
    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn) {reg_rdata, band, trim, p, s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, bfast, lock, flag} <= '0;
        else       {reg_rdata, lock} <= {8'h01, 1'b1};
    end

    // Filler line every REF cycle. With 157 characters, Icarus's output
    // buffer fills inside the host's flags_end line, where a run without
    // the flush in kc_logic_cosim had ngspice's stop message.
    localparam int PAD = 157;

    always @(posedge ref_clk) $display("filler %0s", {PAD{"."}});

endmodule
