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
The tank's own swing is not one number: it spans about 0.46 V (ss, band 0, window bottom) to 0.96 V (ff, band 0, window top) in earlier VCO runs (notes, start-up margin at ss and end swing at ff).

At ff with the swing the tank actually has there, the step is 0.35 deg a code, under the 0.39 deg that the trim needs for 6 deg of reach from the zero point, and the reach from the zero point is then about 5.4 deg.
We have not changed the trim. The fit still drives the divider with the design swing of 0.66 V, because the VCO runs do not hand their swing to the fit yet, so the model's trim slope at ff is about 10% steeper than the divider's under its own tank.
