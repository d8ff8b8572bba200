// ---------------------------------------------------------------------------
// model_logic_standin.sv    Stand-in sequence for model bench development
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

module kc_logic_cosim(input [3:0] din, output reg [30:0] dout);

    wire rstn    = din[3];
    wire ref_clk = din[2];
    wire fb      = din[1];
    wire phok    = din[0];

    // Outputs
    reg [4:0] band;
    reg [3:0] trim;
    reg       pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, lock, flag, leak, kick, done;
    reg [1:0] off;
    always @*
        dout = {band, trim, 4'(`KC_N / 2), 1'(`KC_N % 2), pwren, pfden, cpen, pre, ssarm, tsel,
                tdel, t0arm, lock, flag, off, leak, kick, done, 2'b00};

    // Cases and cycles since reset
    localparam cold = 0, cal = 1, selftest = 2, leakstep = 3, lostlock = 4;
    integer cycle;
    always @(posedge ref_clk or negedge rstn)
        if (!rstn) cycle <= 0;
        else cycle <= cycle + 1;

    // FB count
    integer count;
    reg     gate;
    always @(posedge fb)
        if (gate) count = count + 1;

    // Sequence
    integer good, result, bit_index, n0, ncal, code, pair, sample_a, zero;
    real    target;

    task wait_cycles(input integer cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    task close_and_lock;
        begin
            @(negedge ref_clk);
            pfden = 1; cpen = 1;
            good = 0;
            while (good < 32) begin
                @(posedge ref_clk);
                good = phok ? good + 1 : 0;
            end
        end
    endtask

    task window(input shot, input arm, output integer counted);
        begin
            wait_cycles(256);
            @(negedge ref_clk);
            pfden = 0; cpen = 0; lock = 0;
            tsel = shot; tdel = shot; ssarm = shot; t0arm = arm;
            count = 0; gate = 1;
            wait_cycles(4096);
            @(negedge ref_clk);
            gate = 0; counted = count;
            ssarm = 0; t0arm = 0;
            wait_cycles(2);
            tdel = 0; tsel = 0;
            close_and_lock;
            lock = 1;
        end
    endtask

    initial begin
        {band, trim, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, lock, flag, off, leak, kick, done} = 0;
        gate = 0; count = 0;
        @(posedge rstn);
        pwren = 1;
        wait_cycles(64);

        // Band search at VPRE
        pre = 1; trim = 8;
        result = 0;
        for (bit_index = 4; bit_index >= 0; bit_index = bit_index - 1) begin
            band = result + (1 << bit_index) - 1;
            wait_cycles(8);
            @(negedge ref_clk);
            count = 0; gate = 1;
            wait_cycles(64);
            @(negedge ref_clk);
            gate = 0;
            if (count > 64) result = result + (1 << bit_index);
        end
        band = result;
        pre = 0;
        close_and_lock;
        lock = 1;
        $display("host: lock_cycle = %0d", cycle);
        $display("host: band = %0d", band);
        $display("host: band_flag = 0");

        // Calibration
        if (`KC_CASE != cold) begin
            window(0, 0, n0);
            window(0, 1, ncal);
            target = 1.0 / (`KC_N * 250.0e6 * 4.0e-12);
            code = 8 + $rtoi($floor($ln(target / (ncal - n0)) / $ln(1.1) + 0.5));
            if (code < 0) begin code = 0; flag = 1; end
            if (code > 15) begin code = 15; flag = 1; end
            trim = code;
            $display("host: n0 = %0d", n0);
            $display("host: ncal = %0d", ncal);
            $display("host: trim = %0d", trim);
            $display("host: cal_flag = %0d", flag);
        end

        // Self-test pairs
        if (`KC_CASE == selftest) begin
            for (pair = 0; pair < 4; pair = pair + 1) begin
                off = pair;
                window(0, 0, sample_a);
                window(1, 0, count);
                if (pair == 0) begin
                    zero = count - sample_a;
                    $display("host: d_ss0 = %0d", zero);
                end else
                    $display("host: d%0d = %0d", pair, count - sample_a);
            end
            off = 0;
        end
        $display("host: done");
        done = 1;
    end

endmodule
