# Loop filter's C2 drawn with its side doubled

`filter_c2_side.patch` is a deliberate test bug for the `phase_margin` row. It draws the loop filter's shunt capacitor C2 at 42 um square instead of 21 um, four times the area (about 3.6 pF in place of 0.9 pF). The fit reads C2 on vctrl from the filter's AC response with the pump, monitor and varactor attached, so the model's loop gain carries it, and the filter's pole falls towards the crossover.

| Run (tt, schematic, `signoff sim ... model`) | fit_c2 | phase_margin_deg | without the lag | bandwidth_mhz |
|---|---|---|---|---|
| Product tree | 1.586 pF | 52.68 | 59.00 | 2.601 |
| Patched copy | 4.246 pF | 38.39 | 43.91 | 2.220 |

The loop still locks with the bug (12.663 us, the same bands), so the bench runs to the end and the row fails on its figure, not on a crash. The patched copy was run at tt only. From the fits of the product tree's runs at ss and ff with C2 scaled to four times its area, the loop gain gives about 32 deg at ss and 41 deg at ff (estimate, not run). The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product tree.
