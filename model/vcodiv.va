// VCO and divide-by-32 as one harmonic oscillator at fvco/32
`include "disciplines.vams"
`include "constants.vams"

module vcodiv(vctrl, out, band0, band1, band2, band3, en, vdd, vss);
    inout vctrl, out, band0, band1, band2, band3, en, vdd, vss;
    electrical vctrl, out, band0, band1, band2, band3, en, vdd, vss;
    electrical x, y, z, short, long;

    // tuning table: each band at the window's low end, centre and high end
    parameter real f_b0_lo = 5e9;
    parameter real f_b0_mid = 5e9;
    parameter real f_b0_hi = 5e9;
    parameter real f_b1_lo = 5e9;
    parameter real f_b1_mid = 5e9;
    parameter real f_b1_hi = 5e9;
    parameter real f_b2_lo = 5e9;
    parameter real f_b2_mid = 5e9;
    parameter real f_b2_hi = 5e9;
    parameter real f_b3_lo = 5e9;
    parameter real f_b3_mid = 5e9;
    parameter real f_b3_hi = 5e9;
    parameter real f_b4_lo = 5e9;
    parameter real f_b4_mid = 5e9;
    parameter real f_b4_hi = 5e9;
    parameter real f_b5_lo = 5e9;
    parameter real f_b5_mid = 5e9;
    parameter real f_b5_hi = 5e9;
    parameter real f_b6_lo = 5e9;
    parameter real f_b6_mid = 5e9;
    parameter real f_b6_hi = 5e9;
    parameter real f_b7_lo = 5e9;
    parameter real f_b7_mid = 5e9;
    parameter real f_b7_hi = 5e9;
    parameter real f_b8_lo = 5e9;
    parameter real f_b8_mid = 5e9;
    parameter real f_b8_hi = 5e9;
    parameter real f_b9_lo = 5e9;
    parameter real f_b9_mid = 5e9;
    parameter real f_b9_hi = 5e9;
    parameter real f_b10_lo = 5e9;
    parameter real f_b10_mid = 5e9;
    parameter real f_b10_hi = 5e9;
    parameter real f_b11_lo = 5e9;
    parameter real f_b11_mid = 5e9;
    parameter real f_b11_hi = 5e9;
    parameter real f_b12_lo = 5e9;
    parameter real f_b12_mid = 5e9;
    parameter real f_b12_hi = 5e9;
    parameter real f_b13_lo = 5e9;
    parameter real f_b13_mid = 5e9;
    parameter real f_b13_hi = 5e9;
    parameter real f_b14_lo = 5e9;
    parameter real f_b14_mid = 5e9;
    parameter real f_b14_hi = 5e9;
    parameter real f_b15_lo = 5e9;
    parameter real f_b15_mid = 5e9;
    parameter real f_b15_hi = 5e9;
    parameter real win_lo = 0.35;
    parameter real win_mid = 0.85;
    parameter real win_hi = 1.35;
    parameter real mid_ratio = 1 from (0:inf);

    // shares of the tuning gain: lag_fast follows vctrl at once, lag_short lags it by lag_tau_short
    // and the rest by lag_tau_long
    parameter real lag_fast = 1 from [0:1];
    parameter real lag_short = 0 from [0:1];
    parameter real lag_tau_short = 15e-9 from (0:inf);
    parameter real lag_tau_long = 70e-9 from (0:inf);

    parameter real ratio = 32;
    parameter real vco_scale = 1;
    parameter real scale_step = 0;       // relative step of the scale at scale_at
    parameter real scale_at = 1;         // s, beyond any run
    parameter real startup = 100e-9 from (0:inf);
    parameter real phase0 = 0;           // phase at t = 0 when enabled from the start, deg; 0 is a rising edge
    parameter real sharp = 25;           // output edge sharpness
    parameter real rout = 100;
    parameter real width = 0.05;         // logic input transition, V
    parameter real max_step = 10e-12;
    parameter real edge_step = 1e-12;

    real half, b0, b1, b2, b3, v, f, w, go, r2, hold, phase;

    // Through the three points of a band: two parabolas that meet at the centre with the slope
    // mid_ratio times the band's mean slope over the window (the measured centre gain), continued
    // beyond the window as straight lines with the end slopes
    analog function real curve;
        input v, v_lo, v_mid, v_hi, f_lo, f_mid, f_hi, mid_ratio;
        real v, v_lo, v_mid, v_hi, f_lo, f_mid, f_hi, mid_ratio;
        real s, d, e, a;
        begin
            s = mid_ratio * (f_hi - f_lo) / (v_hi - v_lo);
            e = (v < v_mid) ? v_lo - v_mid : v_hi - v_mid;
            a = ((v < v_mid ? f_lo : f_hi) - f_mid - s * e) / (e * e);
            d = v - v_mid;
            if (d / e > 1)
                curve = f_mid + s * e + a * e * e + (s + 2 * a * e) * (d - e);
            else
                curve = f_mid + s * d + a * d * d;
        end
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);
        b0 = 0.5 * (1 + tanh((V(band0, vss) - half) / width));
        b1 = 0.5 * (1 + tanh((V(band1, vss) - half) / width));
        b2 = 0.5 * (1 + tanh((V(band2, vss) - half) / width));
        b3 = 0.5 * (1 + tanh((V(band3, vss) - half) / width));

        // Control voltage held at the rails. The varactor slices' bias follows it through RC
        // networks, so part of the gain acts through the lagged copies short and long.
        v = min(max(V(vctrl, vss), 0), V(vdd, vss));
        I(short) <+ 1e-12 * (ddt(V(short)) - (v - V(short)) / lag_tau_short);
        I(short) <+ ($abstime < 1e-15) ? 1e3 * (V(short) - v) : 0;
        I(long) <+ 1e-12 * (ddt(V(long)) - (v - V(long)) / lag_tau_long);
        I(long) <+ ($abstime < 1e-15) ? 1e3 * (V(long) - v) : 0;
        v = lag_fast * v + lag_short * V(short) + max(1 - lag_fast - lag_short, 0) * V(long);

        // Band from its four bits, each weighted by how far it has switched
        f = 0;
        f = f + (1 - b0) * (1 - b1) * (1 - b2) * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b0_lo, f_b0_mid, f_b0_hi, mid_ratio);
        f = f + b0 * (1 - b1) * (1 - b2) * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b1_lo, f_b1_mid, f_b1_hi, mid_ratio);
        f = f + (1 - b0) * b1 * (1 - b2) * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b2_lo, f_b2_mid, f_b2_hi, mid_ratio);
        f = f + b0 * b1 * (1 - b2) * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b3_lo, f_b3_mid, f_b3_hi, mid_ratio);
        f = f + (1 - b0) * (1 - b1) * b2 * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b4_lo, f_b4_mid, f_b4_hi, mid_ratio);
        f = f + b0 * (1 - b1) * b2 * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b5_lo, f_b5_mid, f_b5_hi, mid_ratio);
        f = f + (1 - b0) * b1 * b2 * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b6_lo, f_b6_mid, f_b6_hi, mid_ratio);
        f = f + b0 * b1 * b2 * (1 - b3)
                * curve(v, win_lo, win_mid, win_hi, f_b7_lo, f_b7_mid, f_b7_hi, mid_ratio);
        f = f + (1 - b0) * (1 - b1) * (1 - b2) * b3
                * curve(v, win_lo, win_mid, win_hi, f_b8_lo, f_b8_mid, f_b8_hi, mid_ratio);
        f = f + b0 * (1 - b1) * (1 - b2) * b3
                * curve(v, win_lo, win_mid, win_hi, f_b9_lo, f_b9_mid, f_b9_hi, mid_ratio);
        f = f + (1 - b0) * b1 * (1 - b2) * b3
                * curve(v, win_lo, win_mid, win_hi, f_b10_lo, f_b10_mid, f_b10_hi, mid_ratio);
        f = f + b0 * b1 * (1 - b2) * b3
                * curve(v, win_lo, win_mid, win_hi, f_b11_lo, f_b11_mid, f_b11_hi, mid_ratio);
        f = f + (1 - b0) * (1 - b1) * b2 * b3
                * curve(v, win_lo, win_mid, win_hi, f_b12_lo, f_b12_mid, f_b12_hi, mid_ratio);
        f = f + b0 * (1 - b1) * b2 * b3
                * curve(v, win_lo, win_mid, win_hi, f_b13_lo, f_b13_mid, f_b13_hi, mid_ratio);
        f = f + (1 - b0) * b1 * b2 * b3
                * curve(v, win_lo, win_mid, win_hi, f_b14_lo, f_b14_mid, f_b14_hi, mid_ratio);
        f = f + b0 * b1 * b2 * b3
                * curve(v, win_lo, win_mid, win_hi, f_b15_lo, f_b15_mid, f_b15_hi, mid_ratio);
        // Scale step smoothed by a 1 ns tanh, since transition() gives wrong results under OpenVAF
        f = max(vco_scale * (1 + scale_step * 0.5 * (1 + tanh(($abstime - scale_at) / 1e-9))) * f, 1e6);
        w = `M_TWO_PI * f / ratio;

        // Start-up: z charges towards 1 with the time constant startup while en is high, so it
        // passes 1 - 1/e exactly startup after en rises; it is discharged at once when en falls.
        I(z) <+ ddt(V(z)) * 1e-12;
        I(z) <+ -1e-12 * (V(en, vss) > half ? (1 - V(z)) / startup : -V(z) / 1e-10);
        go = 0.5 * (1 + tanh((V(z) - 0.632) / 0.005));

        // Two states rotating at w. The amplitude is pulled to 1 along the radius only, so the
        // orbit stays a circle and the phase advances at exactly w. Held at x = -1 (output low)
        // until the start-up has passed.
        r2 = V(x) * V(x) + V(y) * V(y);
        hold = 1e-3 * (1 - go);
        I(x) <+ 1e-12 * (ddt(V(x)) - go * w * V(y) - go * 0.05 * w * (1 - r2) * V(x)) + hold * (V(x) + 1);
        I(y) <+ 1e-12 * (ddt(V(y)) + go * w * V(x) - go * 0.05 * w * (1 - r2) * V(y)) + hold * V(y);

        // Start on the limit cycle at phase0 when enabled from the start
        I(x) <+ ($abstime < 1e-15) ? go * 1e3 * (V(x) - sin(phase0 * `M_PI / 180)) : 0;
        I(y) <+ ($abstime < 1e-15) ? go * 1e3 * (V(y) - cos(phase0 * `M_PI / 180)) : 0;

        // Steps halve towards each rising edge (phase 0) down to edge_step, so the logic that
        // samples fb sees the edge within about edge_step
        phase = atan2(V(x), V(y));
        if (phase < 0)
            $bound_step(max(edge_step, min(max_step, -0.5 * phase / w)));
        else if (phase < 2 * edge_step * w)
            $bound_step(edge_step);
        else
            $bound_step(max_step);

        I(vctrl, vss) <+ 0;
        I(band0, vss) <+ 0;
        I(band1, vss) <+ 0;
        I(band2, vss) <+ 0;
        I(band3, vss) <+ 0;
        I(en, vss) <+ 0;
        I(out, vss) <+ (V(out, vss) - V(vdd, vss) * 0.5 * (1 + tanh(sharp * V(x)))) / rout;
    end
endmodule
