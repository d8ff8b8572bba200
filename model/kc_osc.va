// ---------------------------------------------------------------------------
// kc_osc.va    Behavioural oscillator with a continuous phase
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kc_osc(vctrl, en, ckp, ckn, vdd, vss);
    inout vctrl, en, ckp, ckn, vdd, vss;
    electrical vctrl, en, ckp, ckn, vdd, vss;
    electrical phase;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    // These are instance parameters because an OSDI model card inside a
    // subcircuit kept the default values for every call.
    (* type="instance" *) parameter real f0     = 4.0e9  from (0:inf);
    (* type="instance" *) parameter real kvco   = 2.8e9;
    (* type="instance" *) parameter real vref   = 0.35;
    (* type="instance" *) parameter real k2     = 0.0;
    (* type="instance" *) parameter real phase0 = 0.75;
    parameter real fmin   = 1.0e8  from (0:inf);
    parameter real tedge  = 15e-12 from (0:inf);
    parameter real cstate = 1e-12  from (0:inf);

    real offset, freq, swing, gain, level;

    analog begin

        // Frequency
        offset = V(vctrl, vss) - vref;
        freq = f0 + kvco * offset + k2 * offset * offset;
        if (freq < fmin)
            freq = fmin;
        freq = freq * 0.5 * (1 + tanh(20 * (V(en, vss) / V(vdd, vss) - 0.5)));

        // Phase in cycles
        // The phase is integrated directly, because trap runs a quadrature
        // pair 0.13% slow at 50 steps a cycle. The node grows without bound,
        // but trap integrates it exactly for a piecewise linear frequency,
        // and 2000 cycles at 50 steps a cycle drift by less than 0.2 ps.
        // The operating point holds the phase at phase0.
        if ($abstime > 0)
            I(phase) <+ cstate * ddt(V(phase)) - cstate * freq;
        else
            I(phase) <+ cstate * ddt(V(phase)) + cstate * 1e12 * (V(phase) - phase0);

        // Outputs
        // The edge gain follows the frequency so that the 10-90% edge stays
        // near tedge across the tuning range.
        swing = V(vdd, vss);
        gain = 2.2 / (`M_TWO_PI * max(freq, fmin) * tedge);
        if (gain < 2)
            gain = 2;
        level = tanh(gain * sin(`M_TWO_PI * V(phase)));
        V(ckp, vss) <+ 0.5 * swing * (1 + level);
        V(ckn, vss) <+ 0.5 * swing * (1 - level);
    end
endmodule
