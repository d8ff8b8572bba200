// ---------------------------------------------------------------------------
// kc_logic_unknown.sv    stand-in logic with two undriven outputs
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

    // TRIM[1:0] are left undriven
    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn) {reg_rdata, band, trim[3:2], p, s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, bfast, lock, flag} <= '0;
        else       pwren <= 1'b1;
    end

endmodule
