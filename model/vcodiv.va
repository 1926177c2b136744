// VCO and divide-by-32 together as one harmonic oscillator at fvco/32
`include "disciplines.vams"
`include "constants.vams"

module vcodiv(vctrl, out, vdd, vss);
    inout vctrl, out, vdd, vss;
    electrical vctrl, out, vdd, vss;
    electrical x, y;

    parameter real f0 = 5.0e9;       // VCO frequency at v0
    parameter real kvco = 150e6;     // VCO gain, Hz/V
    parameter real v0 = 0.85;
    parameter real ratio = 32;
    parameter real sharp = 25;       // output edge sharpness
    parameter real rout = 100;
    parameter real phase0 = 0;       // starting phase, degrees at fvco/32

    real w, scale;

    analog begin
        w = `M_TWO_PI * (f0 + kvco * (V(vctrl, vss) - v0)) / ratio;
        scale = 1e-12;

        // Two states, with amplitude held near 1 by a slow nonlinear damping
        I(x) <+ scale * ddt(V(x)) - scale * w * V(y);
        I(y) <+ scale * ddt(V(y)) + scale * w * V(x)
                - scale * 0.05 * w * (1 - V(x) * V(x) - V(y) * V(y)) * V(y);

        // Start on the limit cycle at the given phase
        I(x) <+ ($abstime < 1e-12) ? 1e3 * (V(x) - sin(phase0 * `M_PI / 180)) : 0;
        I(y) <+ ($abstime < 1e-12) ? 1e3 * (V(y) - cos(phase0 * `M_PI / 180)) : 0;

        I(vctrl, vss) <+ 0;
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) * 0.5 * (1 + tanh(sharp * V(x)))) / rout;
    end
endmodule
