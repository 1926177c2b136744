// Charge pump: up and down currents over the control window, enable time and band-search clamp
`include "disciplines.vams"

module chargepump(up, dn, out, clamp, en, vdd, vss);
    inout up, dn, out, clamp, en, vdd, vss;
    electrical up, dn, out, clamp, en, vdd, vss;
    electrical on, held;

    parameter real iup_lo = 400e-6;
    parameter real iup_mid = 400e-6;
    parameter real iup_hi = 400e-6;
    parameter real idn_lo = 400e-6;
    parameter real idn_mid = 400e-6;
    parameter real idn_hi = 400e-6;
    parameter real win_lo = 0.35;
    parameter real win_mid = 0.85;
    parameter real win_hi = 1.35;
    parameter real vclamp = 0.85;
    parameter real rclamp = 300 from (0:inf);
    parameter real enable = 100e-9 from (0:inf);   // en to both currents within 10%
    parameter real width = 0.05;                   // logic input transition, V
    parameter real headroom = 0.1;                 // current source compliance, V
    parameter real share = 0;                      // charge a reference period per volt of lag, F
    parameter real lag = 1e-9 from (0:inf);        // idle node's lag behind out, s
    parameter real period = 6.4e-9 from (0:inf);   // reference period

    real half, v, sup, sdn, shold, iup, idn, rails;

    // Straight lines through the window's three points, held at the end values outside it
    analog function real window;
        input v, v_lo, v_mid, v_hi, y_lo, y_mid, y_hi;
        real v, v_lo, v_mid, v_hi, y_lo, y_mid, y_hi;
        begin
            if (v < v_lo)
                window = y_lo;
            else if (v < v_mid)
                window = y_lo + (y_mid - y_lo) * (v - v_lo) / (v_mid - v_lo);
            else if (v < v_hi)
                window = y_mid + (y_hi - y_mid) * (v - v_mid) / (v_hi - v_mid);
            else
                window = y_hi;
        end
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);
        v = V(out, vss);
        sup = 0.5 * (1 + tanh((V(up, vss) - half) / width));
        sdn = 0.5 * (1 + tanh((V(dn, vss) - half) / width));
        shold = 0.5 * (1 + tanh((V(clamp, vss) - half) / width));

        // Both currents settle with one time constant, within 10% at the enable time
        I(on) <+ 1e-12 * (ddt(V(on)) - (0.5 * (1 + tanh((V(en, vss) - half) / width)) - V(on)) * ln(10) / enable);

        iup = window(v, win_lo, win_mid, win_hi, iup_lo, iup_mid, iup_hi);
        idn = window(v, win_lo, win_mid, win_hi, idn_lo, idn_mid, idn_hi);
        rails = max(tanh((V(vdd, vss) - v) / headroom), 0) * max(tanh(v / headroom), 0);

        I(up, vss) <+ 0;
        I(dn, vss) <+ 0;
        I(en, vss) <+ 0;
        I(clamp, vss) <+ 0;
        // After out moves, the pump's own nodes (idle, sources, replica) give a charge each period
        // that decays with one lag. It is spread over the period here, so that the loop sees it
        // without a stiff node at every edge, and its sign is the fit's.
        I(held, vss) <+ 1e-12 * (ddt(V(held, vss)) - (V(out, vss) - V(held, vss)) / lag);
        I(vss, out) <+ V(on) * rails * (1 - shold) * share / period * (V(held, vss) - v);

        // Under the clamp both switches steer to the idle branch, so only the clamp drives out
        I(vss, out) <+ V(on) * rails * (1 - shold) * (iup * sup - idn * sdn);
        I(out, vss) <+ shold * (v - vclamp) / rclamp;
    end
endmodule
