// ---------------------------------------------------------------------------
// kc_vcodiv.va    Oscillator and divider as one phase, FB out
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kc_vcodiv(vctrl, en, fb, vdd, vss);
    inout vctrl, en, fb, vdd, vss;
    electrical vctrl, en, fb, vdd, vss;
    electrical phase;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    (* type="instance" *) parameter real f0     = 4.0e9  from (0:inf);
    (* type="instance" *) parameter real kvco   = 2.8e9;
    (* type="instance" *) parameter real vref   = 0.35;
    (* type="instance" *) parameter real k2     = 0.0;
    (* type="instance" *) parameter real n      = 16     from [1:inf);
    (* type="instance" *) parameter real tdelay = 30e-12 from [0:inf);
    parameter real tedge  = 20e-12 from (0:inf);
    parameter real fmin   = 1.0e8  from (0:inf);
    parameter real cstate = 1e-12  from (0:inf);

    real offset, freq, divided, gain, fraction, distance, step;

    analog begin

        // Frequency
        offset = V(vctrl, vss) - vref;
        freq = f0 + kvco * offset + k2 * offset * offset;
        if (freq < fmin)
            freq = fmin;
        freq = freq * 0.5 * (1 + tanh(20 * (V(en, vss) / max(V(vdd, vss), 0.1) - 0.5)));

        // Oscillator phase in cycles, zero at the start of the run
        if ($abstime > 0)
            I(phase) <+ cstate * ddt(V(phase)) - cstate * freq;
        else
            I(phase) <+ cstate * ddt(V(phase)) + cstate * 1e12 * V(phase);

        // Divided phase
        // FB rises where the oscillator phase less tdelay worth of cycles
        // passes a multiple of n. Only FB leaves the block, so the time step
        // is set by FB edges and not by every oscillator cycle.
        divided = (V(phase) - tdelay * freq) / n;
        gain = 2.2 / (`M_TWO_PI * max(freq, fmin) / n * tedge);
        V(fb, vss) <+ 0.5 * V(vdd, vss) * (1 + tanh(gain * sin(`M_TWO_PI * divided)));

        // Step bound near FB edges
        // FB carries no charge, so nothing else shortens the time step ahead
        // of an edge, and a step that lands inside an edge stalls the
        // transistor detector's Newton solve. The step is held to a few
        // percent of the edge within two edge times of a crossing.
        fraction = divided - floor(divided);
        distance = min(min(fraction, abs(fraction - 0.5)), 1 - fraction) * n / max(freq, fmin);
        step = 0.5 * (distance - 2 * tedge);
        if (step < tedge / 20)
            step = tedge / 20;
        $bound_step(step);
    end
endmodule
