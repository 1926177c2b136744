// Charge pump with smooth switches, enable and band-search clamp, for the behavioural loop
`include "disciplines.vams"

module chargepump(up, dn, out, clamp, en, vdd, vss);
    inout up, dn, out, clamp, en, vdd, vss;
    electrical up, dn, out, clamp, en, vdd, vss;

    parameter real icp = 400e-6;
    parameter real width = 0.05;     // switch transition, volts at the gate
    parameter real rclamp = 2e3;
    parameter real vclamp = -1;      // clamp level; below zero takes the window centre

    real half, sup, sdn, son, shold, centre;

    analog begin
        half = 0.5 * V(vdd, vss);
        sup = 0.5 * (1 + tanh((V(up, vss) - half) / width));
        sdn = 0.5 * (1 + tanh((V(dn, vss) - half) / width));
        son = 0.5 * (1 + tanh((V(en, vss) - half) / width));
        shold = 0.5 * (1 + tanh((V(clamp, vss) - half) / width));

        // Window centre, halfway between 0.35 V and vdd - 0.45 V
        centre = (vclamp < 0) ? 0.5 * (0.35 + V(vdd, vss) - 0.45) : vclamp;

        I(up, vss) <+ 0;
        I(dn, vss) <+ 0;
        I(en, vss) <+ 0;
        I(clamp, vss) <+ 0;
        I(vss, out) <+ icp * son * (sup - sdn);
        I(out, vss) <+ shold * (V(out, vss) - centre) / rclamp;
    end
endmodule
