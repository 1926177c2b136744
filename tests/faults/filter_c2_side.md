# Loop filter's C2 drawn with its side doubled

`filter_c2_side.patch` is a deliberate test bug for the `filter_margin` row. It draws the loop filter's shunt capacitor C2 at 42 um square instead of 21 um, four times the area (about 3.6 pF in place of 0.9 pF). The pole of the filter falls towards its zero, so the largest phase margin that the filter allows drops from 68.5 to 50.6 deg, under the row's 65.5 deg.

| Run (`signoff sim ... filter`, schematic) | C2 at tt / ss / ff | margin_max_deg at tt / ss / ff |
|---|---|---|
| Product tree | 0.901 / 1.014 / 0.795 pF | 68.54 / 68.52 / 68.56 |
| Patched copy | 3.560 / 3.987 / 3.155 pF | 50.59 / 50.62 / 50.56 |

The same patch moves the model's own `phase_margin` row too. In a `signoff sim ... model` run at tt the fitted C2 on the loaded vctrl went from 1.586 to 4.246 pF and the phase margin from 52.68 to 38.39 deg, with the loop still locking. The fault is aimed at the filter bench because it reruns in about a second a corner, where the model bench takes minutes. The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product tree.
