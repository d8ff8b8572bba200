// ---------------------------------------------------------------------------
// kc_phasediv.va    Divider on the oscillator phase, with TDEL
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kc_phasediv(f0, kvco, k2, vctrl, en, kick, nset, tdel, rstn, fb, vdd, vss);
    inout f0, kvco, k2, vctrl, en, kick, nset, tdel, rstn, fb, vdd, vss;
    electrical f0, kvco, k2, vctrl, en, kick, nset, tdel, rstn, fb, vdd, vss;
    electrical phase, held;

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
    parameter real ttrack = 10e-12 from (0:inf);
    parameter real cheld  = 1e-12  from (0:inf);

    real swing, offset, freq, ratio, divided, fraction, half, window, gain, distance, step;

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

        // TDEL latch
        // The held level follows TDEL only from 15 to 40% and from 65 to
        // 90% of the FB cycle, so the shift of one oscillator period never
        // takes FB back across an edge it has just passed. The window has smooth
        // sides, because a switched window stalled the time step.
        fraction = V(phase) - floor(V(phase));
        half = 2 * fraction - floor(2 * fraction);
        window = 0.25 * (1 + tanh(100 * (half / 2 - 0.15))) * (1 - tanh(100 * (half / 2 - 0.40)));
        if ($abstime > 0)
            I(held) <+ cheld * ddt(V(held)) + cheld / ttrack * window * (V(held) - V(tdel, vss) / swing);
        else
            I(held) <+ cheld * 1e12 * V(held);

        // FB output
        divided = V(phase) - (tdelay * freq + min(max(V(held), 0), 1)) / ratio;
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
