# Tap swing rose with temperature

The amplitude loop holds the peak detector's output (peak) to the replica's output (level). The detector's source followers (M19, M20) conduct only near each crest, so peak sits 0.09 to 0.16 V under the true peak, and this droop grows when hot. The replica M22 ran at the detector's own current density and did not follow it, so the swing rose by about 14% from -40 to 125 C. Once the tail had its headroom back (note 840), scratch transients of band 15 at 0.35 V with coil Q 11, 200 ns from the bench presets, read 0.572 V at ss and -40 C, 0.651 V at ss and 125 C, and 0.636 V at tt.

The replica is now one 2 um lvt device (M22 from 2 units to 1) fed by 40 uA (M23 from 1 unit to 2), four times the detector's density. Its Vgs is larger and falls less as the die heats, so level rises less with temperature, and the detector's droop less the replica's Vgs, which the swing carries on top of the step, stays nearly constant. The larger Vgs would also lower the swing, so the amplitude step (vh above vg) went from 0.10 to 0.14 of vdd: R11 from 33 to 26.46 um and R12 from 17.3 to 23.84 um, with the divider's total and vg unchanged.

| Scratch transient, band 15 at 0.35 V, Q 11 | -40 C | 27 C | 125 C |
|---|---|---|---|
| ss, 1.71 V | 0.565 V | | 0.542 V |
| tt, 1.8 V | | 0.590 V | 0.575 V |
| ff, 1.89 V | 0.634 V | | 0.615 V |

These scratch swings are the largest sample in the last 10 ns, read before the loop's compensation changed (note 842). The figures that the rows `vco_temp_swing_min` and `vco_temp_swing_max` judge come from the `vco_temp` bench and are listed in runs/vco.md. The compensation now slightly overshoots the droop, so the swing falls by 2.9 to 4.3% from -40 to 125 C at each corner.
