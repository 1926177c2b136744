# Pauses on a clock node

The stepped tuning runs, the start-up runs and the stress runs pause in ngspice's pipe mode so that
the bench can read them and decide how to go on. A pause written as `stop when time > T` aborted
the run at some corners. ngspice makes such a stop time a breakpoint, and the run failed on the step
onto it with "Timestep too small; time = 4e-08, timestep = 5e-24", the same message that note 659
saw at the tuning points' stop times. At ff, 0.35 V, the run of bands 8 to 15 aborted at its first
pause at 40, 40.1 and 44 ns, so every try of the table failed. Moving the stop half a time step off
the 4 ps grid did not help: at ff and at tt the runs then aborted at 40.002, 40.102 and 44.002 ns.
Band steps drawn as PWL corners aborted in the same way at the corner (tt, descending, 40 ns).

The decks now carry the time as a voltage (`vclock clock 0 pwl(0 0 1 1)`) and the runs pause with
`stop when v(clock) > T`, which sets no breakpoint and stops at the first time point past T. The
band bits come from behavioural sources whose levels and start the run alters between bands, so a
band step sets no breakpoint either. At ff the pause is then sometimes reported as "Too many
iterations without convergence" followed by "tran simulation interrupted", in place of "pause
requested". That run resumed to the same waveform as one run straight through: the same case (ff,
0.35 V, band 8, paused at 38 ns and resumed to 60 ns) read 4945.2284 and 4945.2328 MHz over 38 to 46
and 46 to 59 ns with and without the pause, and the taps differed by at most 75 nV. The bench takes
that message as a pause only when it follows the stop's own "condition met" line.

An abort at a run's final stop time still counts as its end, and one anywhere else repeats a
stepped run on a grid shifted by 0.1 and then 4 ns. The point runs of `vco_settled_nodes` keep
their stops on time.

ngspice also cannot name a vector of another plot whose name holds a dot (`tran1.v(xvco.ctap)`
fails), so the span that a pause writes is copied in the run's own plot first.
