# Bank drains biased from vdd

`bank_drain_vdd.patch` is a deliberate test bug for the `device_stress` row. It moves the bias resistors of the bank's off-state switch drains from the centre tap to vdd and adds a vdd port to vco_bank, connected in vco.spice.

With the bug an off drain sits near vdd and carries the tap swing on top, so the off switches see more than 1.95 V from drain to gate at 1.89 V supply. Without it the drains sit at the centre tap, near 1.0 V.

| Run (ff, 1.89 V, schematic) | vmax_v | Worst device |
|---|---|---|
| Product tree | 1.915 | divider load resistor (res_high_po), output to body |
| Patched copy | 2.353 | bank bit-3 switch, drain to gate in band 0 |

The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product tree.
