# Loop filter's C2 drawn with its side doubled

`filter_c2_side.patch` is a deliberate test bug for the `phase_margin` row. It draws the loop filter's shunt capacitor C2 at 56.4 um square instead of 28.2 um, four times the area (about 6.4 pF in place of 1.6 pF). The fit reads C2 from the filter's AC response, so the model's loop gain carries it, and the filter's pole falls towards the crossover.

| Run (tt, schematic, `signoff sim ... model`) | fit_c2 | phase_margin_deg | bandwidth_mhz |
|---|---|---|---|
| Product tree | 1.609 pF | 60.79 | 3.609 |
| Patched copy | 6.397 pF | 36.59 | 2.536 |

The loop still locks with the bug (13.095 us, the same bands), so the bench runs to the end and the row fails on its figure, not on a crash. The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product tree.
