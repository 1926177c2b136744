# Loop swaps, behavioural to transistors

Each run is `benches/loop.py --behavioural LIST` at tt (1.8 V, 27 C, nominal passives) on the
schematics of 2026-12-21, with the header and netlist of that corner. Every run starts with the clamp
holding vctrl at the window centre and the pump off, then releases the clamp with the reference
0.5 ns ahead of the free-running feedback edge and runs 1.0 us. The behavioural blocks are in
`model/`: the oscillator and divide-by-32 as one Verilog-A harmonic oscillator (5.03 GHz at 0.85 V,
150 MHz/V), the pump in Verilog-A, the phase detector in XSPICE and the filter as ideal R and C with
the planned values. Lock is judged as in the `loop` bench (last 20 reference cycles within 20 ps
peak to peak and 100 ppm).

| Step | Transistor blocks | Locked | Phase pp (ps) | Frequency (ppm) | Settling to 10 ps (ns) | Final phase error (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | none | 1 | 0.88 | -4.6 | 698 | -5.9 | 13 |
| 1 | filter | 1 | 1.08 | -7.0 | 691 | -6.3 | 13 |
| 2 | filter, pump | 1 | 2.02 | -15.0 | 723 | -1.4 | 139 |
| 3 | filter, pump, phase detector | 1 | 2.08 | -15.8 | 698 | -13.5 | 484 |
| 4 | filter, pump, phase detector, bias | 1 | 1.97 | -15.0 | 691 | -13.3 | 625 |

Step 2 first stopped at 50 ns with 'timestep too small', as did step 3 at 33 ns, while the reference
was a PWL source. The cause and fix are in the notes (reference breakpoint). The rows above are
the reruns with smooth reference edges.

Step 5, every block as transistors, is the `loop` bench itself; its runs are recorded in
`runs/loop.md`.
