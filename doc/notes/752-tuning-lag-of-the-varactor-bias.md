# Tuning lag of the varactor bias

In the ten-cycle run at tt (run 14 in `runs/loop.md`, schematic, cells before the shorter varactor
bias time constants) the whole deck's frequency followed vctrl with a lag. Measured from the feedback
period against the mean vctrl of each cycle after a 100 ps step, the tuning gain rose from 33 MHz/V in
the first cycle to 93 MHz/V in the tenth, while the VCO bench's settled points give 141 MHz/V. The
offset-biased slices take their bias from `local` and `well_low`, which follow vctrl through RC
networks of about 50 to 140 ns, comparable to the loop's own time constants (about 53 ns at 3 MHz).

The fitted model uses a static tuning curve, so its phase error falls twice as fast after a step
(26.7 ps against 54.2 ps ten cycles on), and model_error_pct reads 47.3 on ten cycles and 57.9 on the
whole loop (run 15). Either the varactor bias must settle well inside the loop's time constants, or
the model's oscillator needs the lag (a fast and a slow share of the gain, fitted from a step of
vctrl on the VCO bench). The VCO cells have since had their bias time constants shortened, and
these runs have not been repeated on them.
