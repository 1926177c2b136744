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

## After the shorter bias time constants

The lag is still there on the VCO with the amplitude loop (runs 16 to 19). Stepped by 50 mV from
an ideal source at 0.915 V in band 6, the VCO alone gains 33 MHz/V at once, 39 MHz/V more with
about 13 ns and the last 49 MHz/V with about 50 ns, 121 MHz/V in all. The node that lags is
`well_low`, the source follower's output that biases the two larger slices: it follows vctrl by
about half, a third of that within 5 ns and the rest over 100 ns. In the ten-cycle run the whole
deck's tuning gain rose from 28 MHz/V in the first cycle to 96 MHz/V in the tenth, much as before.

The fitted model now has one lag, fitted on the VCO behind the filter's R and C2 (0.52 of the gain at
once, 30 ns), which brings the ten-cycle model error from about 47 to 31 %. The 50 ns share is what
is left. Either `well_low` needs a lower source impedance, or the model a second time constant.
