# Start-up frequency crept past the end of the run

The block fit at ss stopped in `vco_startup` (band 7 at the window centre, Q 11, from enable with the bias cell): the frequency still moved by more than 0.2 MHz within the last 20 ns of the 250 ns run. A 500 ns scratch run at ss shows why. The tank starts about 75 ns after enable, the centre tap overshoots to 1.03 V and comes back to 0.94 V by 200 ns, and the frequency then creeps up by 3 MHz with a time constant near 100 ns while the swing grows from 0.628 to 0.638 V. At ff the creep runs the other way, down by 0.6 MHz between 190 and 290 ns. At tt it has ended by 230 ns.

A longer run alone did not make the figure trustworthy. Judged against the mean of the last 20 ns, a creep of 0.1 MHz per 10 ns passes, so a 300 ns run at ss reported 274 ns while the 500 ns run put the same start-up at 375 ns. The start-up time is still the time from the enable edge until the running 10-cycle frequency stays within 0.2 MHz of the final one, but the final two 20 ns windows must now agree within 0.05 MHz, and a run that fails either test is repeated at twice its length. The run is 450 ns, which settles at every corner in one run.

| Run (schematic, band 7 at the window centre, Q 11) | Run length | Start-up | CPU |
|---|---|---|---|
| tt, scratch driver on the tree's `vco_startup` | 300 ns | 193 ns | 72 s |
| ss, scratch, 500 ns record | 500 ns | 375 ns (settled against 480 to 500 ns) | 124 s |
| tt, `vco_startup` with the creep check | 450 ns | 193 ns | 116 s |
| ss, `vco_startup` with the creep check | 450 ns | 363 ns | 127 s |
| ff, `vco_startup` with the creep check | 450 ns | 266 ns | 122 s |

All of them sit well inside the 1.5 us that the sequencer spends in BIAS.
