# Chain passes from the first pass's end state

The whole transistor deck is started in lock by chain passes with the pump off (note 751). The
first pass starts from the VCO bench's settled nodes and runs 80 ns, since the tank's start is
still settling at 60 ns. It now also writes a record of the slow nodes, and the passes after it and
the locked run start from that record's means over the last reference period, retuned, and run
50 ns instead of 80 ns.

## What the start carries

We read the first pass of the settle bench at tt (Whole transistor loop at tt, run 41) node by
node. The tank
runs 458 ppm above its end frequency in the window that ends at 10 ns, 68 ppm at 30 ns and still
drifts by about -7 ppm a feedback period at 80 ns. What moves is the tank's own start:

- The AC-coupled nodes (varactor slices, the pair's gates, the peak detector's gates and the drains
  of the bank's open switches) start 8 to 23 mV from their end values and settle over some 60 ns
  through their bias resistors. In the operating point the coupling capacitors take the kicked
  taps' voltages (20 mV either way), so the p side starts low and the n side high.
- The amplitude loop rings for about 15 ns (ctl swings by 50 mV, the swing overshoots from 0.63 to
  0.68 V), and its integrator `ci`, the common-mode loop's `vgb` and the centre tap carry 1 to 2 mV
  tails over about 50 ns.
- vctrl rises by about 4 mV as the tank starts and shares that charge into C1 over about 20 ns.

The bias cell's nodes stay within 0.01 mV of their operating point from the first nanoseconds. The
pump's, the monitor's and the dividers' nodes follow vctrl and the tank within a few ns. The pump is
off in the passes and on in the locked run, so its nodes in a pass are of no use to the locked run,
and they are left to the operating point. The presets that the first pass hands on are therefore
vctrl, the filter's zero node, the VCO's slow nodes (those of the VCO bench, plus the pair's and the
peak detector's gates) and the I/Q detector's follower bias, which drifts 4 mV over 70 ns.

## Restart

A restart from the end state still needs the tank kicked, and the kick repeats most of the start.
With the AC-coupled nodes preset 20 mV with their taps, a 30 ns pass at vctrl 0.9075 V read
+58 ppm over its last 10 ns, against +81 ppm without, where the 80 ns pass at the same vctrl read
-15.9 ppm (runs 44 and 48). The p side then starts within 4 mV but the n side overshoots by
11 mV, so some start is left. Compensating by the first pass's own
early offsets overshot the other way (-132 ppm where the first pass ended at -29 ppm, run 47), and a
smaller kick only makes the amplitude overshoot larger (run 45).

A short pass reads high on what is left of its start, so retuning on it chases the start. We aim the
first retune at the first pass's frequency 50 ns after its kick (15.6 ppm at tt) rather than at its
end (-28.9 ppm), and the second pass then read -12.7 ppm, within the 20 ppm that ends the passes.

Starts of 30 ns moved the ten-cycle figures (model_error_pct 25.87 against 24.08) through the
pump's walk before the step (note 831). Starts of 50 ns moved them by 0.2 to 0.6 points (24.31 and
24.64), about as much as one more retune pass moves the 80 ns start (23.65), and the loop bench read
26.14 against 25.23. Every other figure of the two benches stayed as it was. The passes after the
first are 50 ns, and so is the locked run's lead before its step. At tt this saves 161 CPU s in the
settle bench and about 120 s in the loop bench (runs 50 and 51).
