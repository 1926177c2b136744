# phase_ok renewed next to clk_cfg's edges

The logic's lock monitor samples `phase_ok` on both edges of `clk_cfg`, which `refdiv2` toggles on
each rising reference edge (about 0.37 ns after it at tt). The lock detector's two samplers read up
and dn 0.74 to 1.31 ns after the same edge (tt, ss, ff), and `phase_ok` was their NOR, so every
change of `phase_ok` came within about 1 ns of a `clk_cfg` edge with no timing check on it. In
Icarus, with the two edges 1.2 and 0.9 ns after the reference and `phase_ok` at 1.05 ns, the same
phase error raised `lost` after three misses at one alignment and never showed a single miss at the
other.

The NOR now feeds a dfxtp_1 clocked by the reference through an inv_1, so `phase_ok` is renewed
about 0.22 ns after the reference's falling edge, half a period (3.2 ns) from each `clk_cfg` edge.
Both samplers are done well before that edge, 1.57 ns after the rising edge at ss, -40 C. With the
feedback about 2 ns late the early sampler's output can change near the falling edge, and then
`phase_ok` follows one reference cycle later.

The `lockdet` bench now drives a real `refdiv2` from the same reference, loaded by 50 fF for the
logic's clock tree, and adds a case where the feedback swings from 0 to 2 ns late and back every four
cycles, so `phase_ok` falls and rises. `phase_ok_margin_ns` is the smallest time from any change of
`phase_ok` to the nearer `clk_cfg` edge over every case, and its row asks for at least 2 ns.

| Figure (schematic, tt) | 1.71 V, -40 / 27 / 125 C | 1.89 V, -40 / 27 / 125 C | 1.8 V, 27 C |
|---|---|---|---|
| margin to the nearer clk_cfg edge, ns | 3.005 / 3.017 / 3.029 | 3.046 / 3.050 / 3.055 | 3.036 |
| phase_ok after the falling reference edge, ps | 249 / 242 / 248 | 224 / 207 / 208 | 222 |
| clk_cfg after the rising reference edge, ps | 412 / 401 / 393 | 336 / 340 / 341 | 366 |

The figures are lock detector runs 16 and 17 in the pump and lock detector runs record, and every
lock detector case still reads right there. The model's `lockdet_model` now takes the reference and
renews `phase_ok` 222 ps after its falling edge, and `refdiv2_model` gives `clk_cfg` 366 ps after the
rising edge, both from run 17. They were 1.1 ns and 10 ps after the rising edge before.
