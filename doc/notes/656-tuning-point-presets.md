# Tuning points started from extrapolated presets

The VCO bench at tt failed with band 10 at 0.35 V not oscillating (0.009 V swing). Each point of the tuning table starts a fresh transient with the common-mode and amplitude loops preset, and a point in the middle of a band sweep took its presets by straight-line extrapolation from the two points before. Along bands 8, 9 and 10 that sent the centre tap preset from 0.7 to 1.6 to 1.0 V and the loop output `ctl` to 0.38 V, so band 10 started with its tail off. Carrying the last point's end state instead kept every point alive, but with 12 ns runs and 4 ns windows 86 of 96 points moved more than 0.2 MHz between windows and were rerun for 28 ns.

The tuning table now sweeps the controls of one band before it moves to the next band, and every point starts from the end state of the point before. The preset also covers the swing detector's hold node `peak`, whose operating point sits about 40 mV below its running level and made the amplitude loop raise the tail for the first few nanoseconds. The kick across the taps went from 10 to 20 mA, which puts the tank within 1% of its final swing at once. The varactor bias nodes are left to the operating point, because carrying them from a neighbour at another control (or at the same control in the band before) passes on a slice bias that has not settled.

A point now runs 16 ns and is read in two 3 ns windows at its end. A point that moves more than 0.2 MHz between them runs again from its own end state for 24 ns, twice at most.

| Run (schematic, tt, 48 points) | Rerun | Largest drift | CPU |
|---|---|---|---|
| Presets from the point before, across bands at each control, 12 ns points | 86 of 96 (vco bench), then failed on band 0 | 0.369 MHz | about 19 min wall |
| Each band's controls in turn, 16 ns points | 20 | 0.193 MHz | 332 s |

The table still takes about twice the 2.5 CPU minutes budgeted for it in the block fit. The remaining drift comes from time constants near 20 ns that every fresh start excites: the common-mode loop through the centre tap, the varactor well node `well_low` behind its 46 kOhm source resistor, and the integrator of the amplitude loop. Shorter points only trade first runs for reruns (12 ns points with 2.5 ns windows needed 31 reruns and 320 s).
