# Enable undershoot across the supply

At ss and 1.89 V the `stress` bench read 1.9617, 1.9578 and 1.9506 V at -40, 27 and 125 C, over the limit at every temperature. The worst devices were the PMOS of the core's enable inverter (`xcore.xm3`), the tail-reference pull-up `xcore.xm10` and the divider's enable inverter, all across `vdd` and `en`. The bench drives `en` through two kit inverters, as the logic will. When the second inverter's input falls, its gate-drain capacitance pulls its output 68 mV below ground before the PMOS takes over, because `en` carried only about 20 fF of gates. The fast edge that followed also kicked the cells' own `en_b` nodes up to 1.952 V.

We put a 7 by 7 um MIM (about 0.1 pF) from `en` to `vss` inside `vco_core`. The undershoot falls to 6 mV and the 10 to 90% rise of `en` grows from 0.14 to 2.1 ns, which no enable path minds. A 5 by 5 um MIM left 1.900 V on the enable devices, so the larger one was kept. The first 5 ns of the bench at ss and 27 C put every enable device below 1.90 V.

| Run (schematic, 1.89 V) | -40 C | 27 C | 125 C |
|---|---|---|---|
| `signoff sim ... stress --corner ss`, before | 1.9617 | 1.9578 | 1.9506 |
| `signoff sim ... stress --corner ss`, with the MIM | 1.905 | 1.9107 | 1.9203 |
| `signoff sim ... stress --corner tt`, with the MIM | 1.9052 | 1.909 | 1.9117 |
| `signoff sim ... stress --corner ff`, with the MIM | 1.9029 | 1.9124 | 1.9099 |

The worst device is now the bank switch of band 3 (`xbank.xm10`, between `band3` and its drain) during the settled swing, except at ff and 27 C, where it is a divider device (`xdiv.xm16`, its node `ts_h` against ground).
