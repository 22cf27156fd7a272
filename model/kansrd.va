// ----------------------------------------------------------------------------
// kansrd.va  behavioural model of the super-regenerative loop
// ----------------------------------------------------------------------------
`include "disciplines.vams"

// Every state is a voltage on an internal node, driven through the unit
// conductance G, so a state equation reads I = G * (tau * dV/dt + V - drive).
`define G 1e-3

module kansrd(INP, INN, EN, RST, OUT, VDD, VSS);
    inout INP, INN, EN, RST, OUT, VDD, VSS;
    electrical INP, INN, EN, RST, OUT, VDD, VSS;
    electrical x, d, vy, u, hold, q;

    // ------------------------------------------------------------------------
    // Parameters, tt at code 8
    // ------------------------------------------------------------------------
    parameter real a            = 1.711    from (0:inf);   // VX over source open-circuit voltage
    parameter real tau_in       = 4.1e-9   from (0:inf);   // input coupling high pass
    parameter real b            = 8.274    from (0:inf);   // VY over D
    parameter real g            = 25.85    from (0:inf);   // SQ1, 1/V
    parameter real k            = 2.120    from (0:inf);   // SQ2, 1/V
    parameter real kappa        = 0.935    from (0:inf);   // U over VY
    parameter real tau          = 6.30e-9  from (0:inf);   // integrator, over a 40 mV burst
    parameter real tau_b        = 2.29e-9  from (0:inf);   // amplifier's own pole
    parameter real tau_c        = 100e-9   from (0:inf);   // coupling high pass
    parameter real tau_offset   = 4e-6     from (0:inf);
    parameter real offset_slow  = 16       from [1:inf);   // offset rate divider while OUT is high
    parameter real vy_rise      = 0.3;
    parameter real vy_fall      = 0.1;
    parameter real vy_rail      = 0.75     from (0:inf);   // VY clip, differential
    parameter real d_full       = 0.265    from (0:inf);   // SQ2 full-scale output at D
    parameter real slicer_width = 10e-3    from (0:inf);
    parameter real tau_slicer   = 2.03e-9  from (0:inf);   // slicer delay over ln 2
    parameter real r_out        = 1e3      from (0:inf);
    parameter real clamp_ratio  = 1e4      from (1:inf);   // tau_c over the clamp's time constant
    parameter real idd          = 2.28e-3  from [0:inf);

    real supply, rst, en, high, clamp, vx, sq1, sq2, vy_free, threshold, target;

    // smooth limit: x / (1 + (x/L)^4)^(1/4), linear for |x| well below L
    analog function real clip;
        input x, limit;
        real x, limit, r;
        begin
            r = (x / limit) * (x / limit);
            clip = x / pow(1 + r * r, 0.25);
        end
    endfunction

    // 0 to 1 around half the supply. The width is fixed in volts, because
    // the supply starts from zero in the simulator's first iterations.
    analog function real level;
        input v, supply;
        real v, supply;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * supply) / 30e-3));
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        rst    = level(V(RST, VSS), supply);
        en     = level(V(EN, VSS), supply);
        high   = level(V(OUT, VSS), supply);

        // clamp of SQ2's gates: RST, OUT once high, or EN low
        clamp = 1 - (1 - rst) * (1 - high) * en;

        // ------------------------------------------------------------------------
        // Loop: integrator at D, amplifier, coupling to U
        // ------------------------------------------------------------------------
        // The input pair is AC-coupled, so an operating point taken on a
        // noise record must not square its instantaneous value.
        I(x) <+ `G * (tau_in * ddt(V(x) - V(INP, INN)) + V(x));
        vx  = a * V(x);
        sq1 = g * vx * vx;
        sq2 = clip(k * V(u) * V(u), d_full);
        I(d) <+ `G * (tau * ddt(V(d)) + V(d) - sq1 - sq2);

        vy_free = b * V(d) + V(hold);
        I(vy) <+ `G * (tau_b * ddt(V(vy)) + V(vy) - clip(vy_free, vy_rail));

        // The coupling capacitors keep tracking VY under the clamp, so U
        // restarts from zero at release and follows only what VY does next.
        I(u) <+ `G * (tau_c * ddt(V(u) - kappa * V(vy)) + V(u) * (1 + clamp_ratio * clamp));

        // ------------------------------------------------------------------------
        // Offset loop, held while EN is low
        // ------------------------------------------------------------------------
        // The leak of about 1e9 tau_offset only keeps HOLD defined at an
        // operating point taken with EN low.
        I(hold) <+ `G * (tau_offset * ddt(V(hold)) + en * V(vy) * (1 - high + high / offset_slow)
                         + 1e-9 * V(hold));

        // ------------------------------------------------------------------------
        // Slicer with hysteresis, output stage
        // ------------------------------------------------------------------------
        // OUT moves the threshold from vy_rise to vy_fall, as in the macro,
        // and the decision's lag tau_slicer stands for the slicer's delay.
        threshold = vy_rise - (vy_rise - vy_fall) * high;
        target    = en * 0.5 * (1 + tanh((V(vy) - threshold) / slicer_width));
        I(q) <+ `G * (tau_slicer * ddt(V(q)) + V(q) - target);

        I(OUT, VSS) <+ (V(OUT, VSS) - supply * level(V(q), 1)) / r_out;
        I(VDD, VSS) <+ idd * en;
    end
endmodule
