// ---------------------------------------------------------------------------
// kc_phasediv.va    Divider on the oscillator phase
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kc_phasediv(f0, kvco, k2, vctrl, en, kick, nset, rstn, fb, vdd, vss);
    inout f0, kvco, k2, vctrl, en, kick, nset, rstn, fb, vdd, vss;
    electrical f0, kvco, k2, vctrl, en, kick, nset, rstn, fb, vdd, vss;
    electrical phase;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    (* type="instance" *) parameter real n      = 16     from [2:inf);
    (* type="instance" *) parameter real tdelay = 30e-12 from [0:inf);
    (* type="instance" *) parameter real fkick  = 0.1    from [0:inf);
    parameter real tedge  = 10e-12 from (0:inf);
    parameter real tland  = 1e-12  from (0:inf);
    parameter real fmin   = 1.0e6  from (0:inf);
    parameter real cstate = 1e-12  from (0:inf);

    real swing, offset, freq, ratio, divided, fraction, gain, distance, step;

    analog begin
        swing = max(V(vdd, vss), 0.1);

        // Frequency and ratio
        // F0, KVCO and K2 carry the band's fit in GHz units. NSET carries
        // 2P + S in volts, and a ratio below 2 (codes not yet written)
        // falls back to n.
        offset = V(vctrl, vss) - 0.35;
        freq = 1e9 * (V(f0, vss) + V(kvco, vss) * offset + V(k2, vss) * offset * offset);
        freq = max(freq, 0.1e9) * min(max(V(en, vss) / swing, 0), 1)
               * (1 + fkick * min(max(V(kick, vss) / swing, 0), 1));
        ratio = V(nset, vss);
        if (ratio < 2)
            ratio = n;

        // Divided phase in FB cycles
        // Integrating f/N keeps the phase continuous when the ratio is
        // written after reset.
        if ($abstime > 0)
            I(phase) <+ cstate * ddt(V(phase)) - cstate * freq / ratio;
        else
            I(phase) <+ cstate * ddt(V(phase)) + cstate * 1e12 * V(phase);

        // FB output
        divided = V(phase) - tdelay * freq / ratio;
        gain = 2.2 / (`M_TWO_PI * max(freq, fmin) / ratio * tedge);
        if (gain < 2)
            gain = 2;
        V(fb, vss) <+ 0.5 * swing * (1 + tanh(gain * sin(`M_TWO_PI * divided)))
                      * 0.5 * (1 + tanh(20 * (V(rstn, vss) / swing - 0.5)));

        // Step bound
        // Each step ends at most tland past the next rising FB crossing, so
        // the bridges that read FB place its rising edges within tland.
        // Falling edges are left free because nothing reads their time.
        // Landing just before a crossing as well would halve the error, but
        // ngspice rejects every step longer than the bound it finds at the
        // step's end, which costs more steps than it saves.
        fraction = divided - floor(divided);
        distance = (1 - fraction) * ratio / max(freq, fmin);
        step = distance + tland;
        $bound_step(step);
    end
endmodule
