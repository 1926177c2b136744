// Second-order loop filter: R in series with C1, and C2 across
`include "disciplines.vams"

module loopfilter(vctrl, vss);
    inout vctrl, vss;
    electrical vctrl, vss;
    electrical zero;

    parameter real r = 10e3 from (0:inf);
    parameter real c1 = 24e-12 from (0:inf);
    parameter real c2 = 1.6e-12 from (0:inf);
    parameter real vinit = 0;            // both capacitors at the start

    analog begin
        I(vctrl, zero) <+ V(vctrl, zero) / r;
        I(zero, vss) <+ c1 * ddt(V(zero, vss));
        I(vctrl, vss) <+ c2 * ddt(V(vctrl, vss));

        // ngspice can't take an .ic on a node that only OSDI devices touch
        I(zero, vss) <+ ($abstime < 1e-15) ? 1e3 * (V(zero, vss) - vinit) : 0;
        I(vctrl, vss) <+ ($abstime < 1e-15) ? 1e3 * (V(vctrl, vss) - vinit) : 0;
    end
endmodule
