// ---------------------------------------------------------------------------
// kc_logic_cosim.sv    logic and host for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module kc_logic_cosim (
    input  logic [3:0]  din,
    output logic [30:0] dout
);

    logic       rstn, ref_clk, fb, phok;
    logic       reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [4:0] band;
    logic [3:0] trim, p;
    logic       s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, bfast, lock, flag;
    logic [1:0] off;
    logic       leak, kick, reset_request, done;

    assign {rstn, ref_clk, fb, phok} = din;

    kc_logic logic_core (
        .rstn, .ref_clk, .fb, .phok, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .trim, .p, .s, .pwren, .pfden, .cpen, .pre, .ssarm, .tsel, .tdel, .t0arm,
        .bfast, .lock, .flag
    );

    kc_host host (
        .rstn, .ref_clk, .reg_rdata, .reg_we, .reg_addr, .reg_wdata, .off, .leak, .kick,
        .reset_request, .done
    );

    assign dout = {band, trim, p, s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm,
                   lock, flag, off, leak, kick, done, bfast, 1'b0};

    // Output flush
    // Icarus and ngspice buffer their output apart, so ngspice's stop message
    // could land inside a host line. Flushing on every REF fall keeps each
    // host line whole, and a flush with nothing buffered costs no write.
    always @(negedge ref_clk) $fflush;

    // Unknown outputs
    // d_cosim passes an unknown bit on without complaint, so the first one
    // after reset is reported as a host error, which fails the case.
    logic reported = 1'b0;

    always @(negedge ref_clk) begin
        if (rstn && !reported && $isunknown(dout)) begin
            $display("host: error logic output unknown (dout = %b)", dout);
            reported = 1'b1;
        end
    end

endmodule
