# Phase margin with the tuning lag

The model's loop gain now carries what the fitted oscillator does with vctrl. The varactor slices'
bias follows vctrl through RC networks, so the oscillator passes only the share `fit_lag_fast` of its
gain at once, `fit_lag_short` through a first-order lag of `fit_lag_tau_short` and the rest through
one of `fit_lag_tau_long`:

    phase / vctrl = 2 pi Kvco (fast + short / (1 + s tau_short) + long / (1 + s tau_long)) / s

The phase detector acts once a reference period, which the loop gain takes as a delay of half a
period (3.2 ns, third-order Pade). `phase_margin` and `bandwidth` are read at the worst lock point
of the cold starts, as before. The bench also prints the margin without the lag (delay kept).

| Corner | fast | short, tau | long, tau |
|---|---|---|---|
| tt | 0.485 | 0.328, 3.9 ns | 0.187, 40 ns |
| ss | 0.208 | 0.589, 4.8 ns | 0.203, 47 ns |
| ff | 0.690 | 0.157, 2.8 ns | 0.153, 34 ns |

## The margin at ss

With the filter's C2 at 1.61 pF the loop missed 45 deg at ss (model runs 21 to 23, schematic fit):

| Corner | Margin, lag and delay | Without the lag | Bandwidth |
|---|---|---|---|
| tt | 47.89 deg | 53.93 deg | 2.492 MHz |
| ss | 42.61 deg | 50.79 deg | 2.721 MHz |
| ff | 49.04 deg | 52.96 deg | 2.217 MHz |

Two things add up at ss. Only 21% of the tuning gain acts at once, so the lag alone takes about
8 deg at the crossover. And vctrl carries more than C2: the pump's output, the window monitor and
the varactor slices whose wells sit on vctrl add about 0.7 pF, so the fit reads 2.49 pF at ss where
the architecture has 1.6 pF on the node. With R and C1 high at the ss corner the pole then sat at about
2.2 times the crossover.

Fix: C2 is now 0.9 pF (21 um square), so vctrl again holds about 1.6 pF with its loads (fit_c2
1.586 pF at tt) and the pole is back where the architecture puts it, at about four times the crossover. R and
C1 are unchanged. Model runs 26 to 28 on the new filter:

| Corner | Margin, lag and delay | Without the lag | Bandwidth | Lock time |
|---|---|---|---|---|
| tt | 52.68 deg | 59.00 deg | 2.601 MHz | 12.663 us |
| ss | 48.55 deg | 57.13 deg | 2.890 MHz | 12.663 us |
| ff | 52.61 deg | 56.67 deg | 2.287 MHz | 12.663 us |

We tried 0.6 pF first, which gives 51.59 deg at ss (model run 24), but the block fit can't describe
vctrl with it at tt (notes, filter fit on a smaller C2). With 1.6 pF on vctrl the pump's ripple is
again what the architecture's spur estimate assumes (about -60 dBc at 5% mismatch), about 3 dB more than
with the old C2. The spur bench is not built yet. The pump bench at ss (-40, 27 and 125 C) on the
new filter reads the clamp's start at 0.978 us at worst against 0.986 us with the old one, and the
pump's enable surge under the clamp at 686 mV against 636 mV.

## Range of the local gain

The fix of design review finding R5 asks for 45 deg for local Kvco from 0.3 to 3 times nominal (150 MHz/V). With the lag and the
delay the new filter holds it over part of this range only (loop gain of the worst point of runs 26
to 28, Kvco scaled):

| Corner | 45 deg with the lag | Without the lag | At 1.4 times | At 3 times |
|---|---|---|---|---|
| tt | 0.27 to 1.99 times | 0.22 to 2.78 times | 49.8 deg | 37.5 deg |
| ss | below 0.2 to 1.22 times | below 0.2 to 1.96 times | 42.7 deg | 26.1 deg |
| ff | 0.43 to over 3 times | 0.37 to over 3 times | 52.7 deg | 45.3 deg |

The filter can't close this gap. At three times the gain the crossover moves to about 7.5 MHz, where
the half-period delay and C2's pole alone leave 35.6 deg at ss with no lag at all. At ff the low end
is set by the zero. To hold 45 deg at ss up to 1.4 times the nominal gain, the bias the slices lag
on would need time constants about half of today's (2.4 and 23 ns), or at least 39% of the gain at
once instead of 21%. Anything above about twice the nominal gain is out of reach at ss with this
delay whatever the varactor does. The model's lock points lie at 0.84 to 1.11 times nominal, inside
the range at every corner.

## Loop gain against the model's phase step

The bench steps the model's reference by 100 ps at the worst lock point and compares the phase error
at each reference edge with 1/(1 + L) of the loop gain. The model swings less past zero than the
loop gain says:

| Corner | Model | Loop gain, lag and delay | Lag only | Largest difference |
|---|---|---|---|---|
| tt | 19.47% | 23.53% | 21.46% | 7.37% of the step |
| ss | 20.01% | 25.64% | 22.47% | 8.19% of the step |
| ff | 23.60% | 26.11% | 24.49% | 6.52% of the step |

The pump delivers its charge right after the reference edge rather than as a sample held over the
period, so the half-period delay overstates the phase the sampling costs. The margin the row reads is
therefore on the safe side, and the delay accounts for 2.6 to 3.3 deg of it.
