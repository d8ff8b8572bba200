// ---------------------------------------------------------------------------
// kc_model_monitor.sv    Time stamps and unknown outputs beside the logic
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module kc_model_monitor;

    // Time stamps for the host lines
    always #50000 $display("model: time %0d", $time);

    // Unknown outputs
    // Bits are checked from 1 ns on, because reset is asserted from time 0.
    always @(kc_logic_cosim.dout)
        if ($time > 1000 && ^kc_logic_cosim.dout === 1'bx)
            $display("model: unknown output %b at %0d", kc_logic_cosim.dout, $time);

    // Lock and done
    always @(kc_logic_cosim.dout[8])
        if ($time > 0)
            $display("model: lock %b at %0d", kc_logic_cosim.dout[8], $time);
    always @(posedge kc_logic_cosim.dout[2])
        $display("model: done at %0d", $time);

endmodule
