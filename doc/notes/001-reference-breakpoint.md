# Loop runs stopped with 'timestep too small' at a reference edge

The first mixed loop runs with the transistor pump (tt, schematic, behavioural oscillator and divider) stopped at 33.0 ns with 'timestep too small', each time on another node. With the phase detector and pump replaced by fixed levels the run still stopped at the same instant, and with the reference source held at 0 V it ran through.

The reference was a PWL source. Its breakpoint at 33.0 ns fell a rounding error away from a time point of the 4 ps grid, and ngspice tried to close the gap with a 5e-24 s step.

The loop bench now makes the reference, the pump enable and the clamp release with smooth tanh edges (50 ps 10-90% on the reference), which have no breakpoints. The same swap runs then locked.
