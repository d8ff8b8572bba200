// ---------------------------------------------------------------------------
// kc_logic_tb.sv    logic and host around a behavioural loop
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

`ifndef KC_GAIN
`define KC_GAIN 1.0
`endif
`ifndef KC_BANDS
`define KC_BANDS 1.0
`endif
`ifndef KC_LATE
`define KC_LATE 0.0
`endif
`ifndef KC_LIMIT
`define KC_LIMIT 200000
`endif

module kc_logic_tb;

    // =======================================================================
    // Loop constants
    // =======================================================================
    // Times are in ps. Ip at code 8 is the pump current whose calibrated
    // difference is T0/k* at every N with this oscillator gain.

    localparam real PERIOD      = 4000.0;
    localparam real VPRE        = 0.25;
    localparam real KF          = 1.2;
    localparam real R           = 20.0e3;
    localparam real C1          = 3.0e-12;
    localparam real IP_DEFAULT  = 9.54e-6;
    localparam real TEST_GAIN   = 16.0;
    localparam real FASTEST     = 8.0e9;
    localparam real SLOWEST     = 1.8e9;
    localparam real LEAK        = 5.0e-9;
    localparam real WINDOW      = 100.0;
    localparam real KICK        = 2000.0;
    localparam real GAIN        = `KC_GAIN;
    localparam real BAND_SCALE  = `KC_BANDS;
    localparam real LATE        = `KC_LATE;

    // =======================================================================
    // Logic and host
    // =======================================================================

    logic       rstn, ref_clk, fb, phok, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [4:0] band;
    logic [3:0] trim, p;
    logic       s, pwren, pfden, cpen, pre, ssarm, tsel, tdel, t0arm, bfast, lock, flag;
    logic [1:0] off;
    logic       leak, kick, reset_request, done;

    kc_logic dut (
        .rstn, .ref_clk, .fb, .phok, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .trim, .p, .s, .pwren, .pfden, .cpen, .pre, .ssarm, .tsel, .tdel, .t0arm,
        .bfast, .lock, .flag
    );

    kc_host host (
        .rstn, .ref_clk, .reg_rdata, .reg_we, .reg_addr, .reg_wdata, .off, .leak, .kick,
        .reset_request, .done
    );

    initial ref_clk = 1'b0;
    always #(PERIOD / 2) ref_clk = !ref_clk;

    initial begin
        rstn = 1'b0;
        repeat (5) @(posedge ref_clk);
        #(PERIOD / 4) rstn = 1'b1;
    end

    // Reset asserted again at the host's request, with BFAST read two
    // cycles into it and timed from the release to its fall
    always @(posedge reset_request) begin
        int waited;
        rstn = 1'b0;
        repeat (2) @(posedge ref_clk);
        $display("host: bfast_in_reset = %0d", bfast);
        repeat (3) @(posedge ref_clk);
        #(PERIOD / 4) rstn = 1'b1;
        waited = 0;
        while (bfast === 1'b1 && waited < 1000) begin
            @(posedge ref_clk);
            waited++;
        end
        $display("host: bfast_wait = %0d", waited);
        $display("host: pre_at_bfast_fall = %0d", pre);
    end

    // =======================================================================
    // Oscillator and divider
    // =======================================================================

    real vc1 = VPRE;
    real advance = 0.0;
    real next_fb;

    function automatic real trim_gain(input logic [3:0] code);
        return (1.46 ** (real'(code >> 2) - 2.0)) * (1.10 ** real'(code & 4'd3));
    endfunction

    function automatic real pump_current();
        return IP_DEFAULT * GAIN * trim_gain(trim);
    endfunction

    function automatic real frequency();
        real at_vpre;
        at_vpre = BAND_SCALE * FASTEST * ((SLOWEST / FASTEST) ** (real'(band) / 31.0));
        return at_vpre * (1.0 + KF * (vc1 - VPRE));
    endfunction

    function automatic real divide();
        return real'(2 * p + s);
    endfunction

    initial begin
        fb = 1'b0;
        forever begin
            if (!pwren) begin
                @(posedge pwren);
                next_fb = $realtime + 1.0e12 * divide() / frequency();
            end
            if (next_fb > $realtime) #(next_fb - $realtime);
            fb = 1'b1;
            next_fb = $realtime + 1.0e12 * divide() / frequency() - advance;
            advance = 0.0;
            #(WINDOW) fb = 1'b0;
        end
    end

    // =======================================================================
    // Detector and pumps
    // =======================================================================

    logic up = 1'b0, down = 1'b0;
    real  up_start, down_start, widest = 0.0;
    logic shot_armed = 1'b0, ssarm_seen = 1'b0, t0arm_seen = 1'b0;

    // Charge of a detector pulse: the integral part on C1 and the phase
    // advance of the proportional part
    task automatic pump(input real width);
        if (cpen && pfden) begin
            vc1     = vc1 + pump_current() * width * 1.0e-12 / C1;
            advance = advance + KF * R * pump_current() * width;
        end
        if (width > widest || -width > widest) widest = width < 0 ? -width : width;
    endtask

    function automatic real fb_offset();
        real distance, fb_period;
        fb_period = 1.0e12 * divide() / frequency();
        distance  = next_fb - $realtime;
        return distance > fb_period / 2 ? distance - fb_period : distance;
    endfunction

    always @(posedge ref_clk) begin
        phok   <= widest <= WINDOW && !(up && $realtime - up_start > WINDOW);
        widest  = 0.0;

        if (down) begin
            down = 1'b0;
            pump(-($realtime - down_start));
        end else if (!up) begin
            up       = 1'b1;
            up_start = $realtime;
        end

        // Leakage, pump offset, preset and disturbance
        if (pre) vc1 = VPRE;
        else     vc1 = vc1 - ((leak ? LEAK : 0.0) * PERIOD + (cpen ? LATE * pump_current() : 0.0)) * 1.0e-12 / C1;
        if (kick) advance = advance - KICK;

        // Test pump: one T0 pulse after T0ARM rises, or one armed shot of
        // T0 with TDEL plus the REF-to-FB offset
        if (t0arm && !t0arm_seen && !tsel)
            vc1 = vc1 + TEST_GAIN * pump_current() * 1.0e-12 * 1.0e12 / frequency() / C1;
        if (ssarm && !ssarm_seen && tsel) begin
            real width;
            width = fb_offset() + (real'(tdel) + real'(off)) * 1.0e12 / frequency();
            if (width > 0) vc1 = vc1 + TEST_GAIN * pump_current() * width * 1.0e-12 / C1;
        end
        t0arm_seen = t0arm;
        ssarm_seen = ssarm;
    end

    always @(posedge fb) begin
        if (up) begin
            up = 1'b0;
            pump($realtime - up_start);
        end else if (!down) begin
            down       = 1'b1;
            down_start = $realtime;
        end
    end

    // =======================================================================
    // End of run
    // =======================================================================

    int cycles = 0;

    always @(posedge ref_clk) begin
        cycles++;
        if (done) $finish;
        if (cycles > `KC_LIMIT) begin
            $display("host: error run limit of %0d cycles", `KC_LIMIT);
            $finish;
        end
    end

endmodule
