// Reference clock with smooth edges, a frequency offset, one phase jump and a stop
`include "disciplines.vams"
`include "constants.vams"

module refclock(out, vdd, vss);
    inout out, vdd, vss;
    electrical out, vdd, vss;

    parameter real freq = 156.25e6 from (0:inf);
    parameter real ppm = 0;
    parameter real first = 1e-9;         // first rising edge, s
    parameter real jump_at = 1;          // phase jump, placed in a low half
    parameter real jump_s = 0;           // positive moves the later edges earlier
    parameter real stop_at = 1;          // held low from here
    parameter real rise = 50e-12;        // 10 to 90% edge
    parameter real max_step = 10e-12;
    parameter real edge_step = 1e-12;

    real f, cycles, sharp, fraction, level;

    analog begin
        f = freq * (1 + 1e-6 * ppm);
        cycles = f * ($abstime - first) + f * jump_s * 0.5 * (1 + tanh(($abstime - jump_at) / (4 * rise)));
        sharp = 2.2 / (rise * `M_TWO_PI * f);
        level = 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * cycles)));
        level = level * 0.5 * (1 - tanh(($abstime - stop_at) / (rise / 4.4)));

        // Steps halve towards each rising edge down to edge_step
        fraction = cycles - floor(cycles);
        if (fraction > 0.5)
            $bound_step(max(edge_step, min(max_step, 0.5 * (1 - fraction) / f)));
        else if (fraction < 2 * edge_step * f)
            $bound_step(edge_step);
        else
            $bound_step(max_step);

        V(out, vss) <+ V(vdd, vss) * level;
    end
endmodule
