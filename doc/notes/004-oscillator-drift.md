# Oscillator frequency drifted for 100 ns after start-up

Loop run 5 (tt, schematic, `runs/loop.md`) placed the reference on the feedback edges of a 49 ns
run of the oscillator and dividers alone, held at the clamp level of 0.841 V. In the whole loop,
with vctrl held near 0.83 V by the clamp, the feedback fell behind the reference by 15 ps per
reference cycle at 30 ns and by 24 ps per cycle at 70 to 100 ns: the oscillator was still slowing,
by about 1500 ppm over that time. The loop finally settled with vctrl at 0.92 V, where the short
runs had put the lock point at 0.87 V (run 4) and 0.868 V (run 5).

The varactor slices are biased through 46 kOhm resistors behind 0.97 pF coupling MIMs, a time
constant of about 50 ns, and the large swing on the slices shifts their mean voltage as the
oscillation grows. The slice bias, and with it the capacitance, so settles over several time
constants, on top of the common-mode loop's 40 to 60 ns (notes, centre tap recovery).

The loop bench now runs the free-running pass up to the step and places the reference on its last
edge before the step, and it runs 1.0 us after the step, so that the filter's zero (R C1 = 0.23 us)
takes out the offset between the clamp level and the lock point. A preset that starts the slice
bias settled, or a shorter slice time constant that keeps the varactor's Q, would shorten the run;
neither is done yet. The VCO bench measures each point over 48 to 64 ns after its operating point,
so its frequencies too are taken before the drift has ended, by an amount not measured yet; the
margins of its rows (fmin 4.68 GHz against at most 4.90 GHz at ff, fmax 5.31 GHz against at least
5.10 GHz at ss, overlap 65 MHz against at least 10 MHz) are far larger than 1500 ppm.
