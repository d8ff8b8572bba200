// ---------------------------------------------------------------------------
// model_standin.sv    Stand-in logic for the scenario tests
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

`ifdef KC_NARROW
module kc_logic_cosim(input [2:0] din, output reg [30:0] dout);
`else
module kc_logic_cosim(input [3:0] din, output reg [30:0] dout);
`endif

    wire rstn    = din[3];
    wire ref_clk = din[2];
    integer cycle;

    // Band 8, code 8, N from KC_N, loop closed from cycle 4
    always @(posedge ref_clk or negedge rstn)
        if (!rstn) begin
            cycle <= 0;
            dout  <= 31'd0;
        end else begin
            cycle <= cycle + 1;
            if (cycle == 1) begin
                dout[30:26] <= 5'd8;
                dout[25:22] <= 4'd8;
                dout[21:18] <= `KC_N / 2;
                dout[17]    <= `KC_N % 2;
                dout[16]    <= 1'b1;
            end
            if (cycle == 4) begin
                dout[15] <= 1'b1;
                dout[14] <= 1'b1;
            end
            if (cycle == 40) begin
                dout[8] <= 1'b1;
                $display("host: lock_cycle = %0d", cycle);
            end
`ifdef KC_UNKNOWN
            if (cycle == 45) dout[20] <= 1'bx;
`endif
`ifdef KC_ERROR
            if (cycle == 45) $display("host: error no status");
`endif
`ifndef KC_NODONE
            if (cycle == 60) begin
                dout[2] <= 1'b1;
                $display("host: done");
            end
`endif
        end

endmodule
