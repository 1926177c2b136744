// Charge pump with smooth switches, for the behavioural loop
`include "disciplines.vams"

module chargepump(up, dn, out, vdd, vss);
    inout up, dn, out, vdd, vss;
    electrical up, dn, out, vdd, vss;

    parameter real icp = 400e-6;
    parameter real width = 0.05;     // switch transition, volts at the gate

    real half, sup, sdn;

    analog begin
        half = 0.5 * V(vdd, vss);
        sup = 0.5 * (1 + tanh((V(up, vss) - half) / width));
        sdn = 0.5 * (1 + tanh((V(dn, vss) - half) / width));
        I(up, vss) <+ 0;
        I(dn, vss) <+ 0;
        I(vss, out) <+ icp * (sup - sdn);
    end
endmodule
