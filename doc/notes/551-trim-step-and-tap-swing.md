# Trim step falls with the divider's input swing

The fit drives div2_iq from a 5.0 GHz source through 86.5 Ohm a side, half the tank's 173 Ohm at the taps.
With the same trim codes (16, 24 and 8), the step per code came out as below (I/Q run of the fit, schematic, buffers into 50 fF a side with the detector on).

| Corner | 0.46 V | 0.66 V | 0.96 to 1.0 V |
|---|---|---|---|
| tt | 0.458 | 0.428 | 0.386 |
| ss | 0.418 | 0.412 | 0.394 |
| ff | 0.329 | 0.387 | 0.351 |

Swing is the differential peak at the taps. At tt and ss a larger swing drives the latch pairs harder, so the divider's outputs switch faster and the delay added by a trim unit shrinks.
At ff the 0.46 V case is the odd one out, with 0.90 deg of error at code 16 against -0.04 deg at 0.66 V, which we have not explained. The tank does not run that low at ff.
The tank's swing used to span about 0.46 V (ss, band 0, window bottom) to 0.96 V (ff, band 0, window top) in earlier VCO runs (notes, start-up margin at ss and end swing at ff), which at ff would have put the step at 0.35 deg a code, under the 0.39 deg that the trim needs for 6 deg of reach from the zero point.

The fit therefore drives the divider with the swing that the VCO table's own run shows over its last 4 ns in the band nearest 5.0 GHz at the window centre, read from that run's waveform file, and prints it as `fit_iq_swing_v`.
With the VCO's amplitude loop this was 0.61 V in band 9 at ff, which gives a step of 0.395 deg a code there (the fit's I/Q run at ff with that swing, schematic), only just above 0.39 deg.
We have not changed the trim. The I/Q bench's own sweep of every code at 4.90, 5.00 and 5.10 GHz is what judges the step.
