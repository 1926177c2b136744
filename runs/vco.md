# VCO runs

Schematic runs. CPU is ngspice user time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| vco_table, scratch driver | tt, bands 0 to 15 at three controls, before the amplitude loop | 48 points, 15 rerun, two still over 0.2 MHz after one rerun (rerun count then raised to three) | 267 s |
| vco_table, scratch driver | tt, bands 5 to 8, amplitude loop | 12 points, 11 rerun, every point within 0.2 MHz | 136 s |
| vco_startup, scratch driver | tt, band 7, before the amplitude loop | 170 ns from enable | 52 s |
| `signoff sim ... stress --corner ff` | amplitude loop, first detector sizes | 1.9499, 1.9448, 1.9467 V at -40, 27, 125 C (enable edge, note 653) | 624 s |
| `signoff sim ... stress --corner ff --at temp=125` | detector feed 12 kOhm | 1.989 V, missed (note 652) | 232 s |
| `signoff sim ... stress --corner ff --at temp=125` | coupling 5 um, vg 1.8 pF | 1.9605 V, missed (note 652) | 199 s |
| `signoff sim ... stress --corner ff` | detector bias 0.70 of vdd, enable through kit inverters | 1.945, 1.942, 1.935 V, met | 709 s |
| vco_table, scratch driver on the tree's `vco.py` | tt, 16 bands at 0.35, 0.85 and 1.35 V; each band's controls in turn, loop nodes and swing detector preset from the point before, 20 mA kick, 16 ns a point with 3 ns windows | 48 points, 20 rerun once for 24 ns, every point within 0.2 MHz (largest 0.193 MHz); band 7 reads 4864.9, 4949.4 and 5021.8 MHz | 332 s |
| `signoff sim ... stress --corner ss` | 0.1 pF MIM on `en` inside `vco_core` (note 655) | 1.905, 1.9107, 1.9203 V at -40, 27, 125 C, met; worst is now the bank switch of band 3 | 639 s |
| `signoff sim ... stress --corner tt` | 0.1 pF MIM on `en` | 1.9052, 1.909, 1.9117 V at -40, 27, 125 C, met; worst is the band 3 bank switch | 646 s |
| `signoff sim ... stress --corner ff` | 0.1 pF MIM on `en` | 1.9029, 1.9124, 1.9099 V at -40, 27, 125 C, met; worst is the band 3 bank switch, at 27 C the divider's `xm16` | 650 s |
| vco_startup, scratch driver | tt, band 7 at 0.85 V, amplitude loop, 300 ns | 193 ns from enable | 72 s |
| vco_startup, scratch, 500 ns record | ss, band 7 at 0.80 V | tank starts at 75 ns, frequency creeps 3 MHz with about 100 ns time constant, within 0.2 MHz of the 480 to 500 ns mean from 375 ns (note 657) | 124 s |
| vco_startup, scratch, 300 ns record | ff, band 7 at 0.90 V | within 0.2 MHz of the last 20 ns from 240 ns, still creeping 0.06 MHz between the last two 20 ns windows | 73 s |
| vco_startup with the creep check, 450 ns | tt | 193 ns | 116 s |
| vco_startup with the creep check, 450 ns | ss | 363 ns | 127 s |
| vco_startup with the creep check, 450 ns | ff | 266 ns | 122 s |
| `signoff sim ... vco --corner ss` | 96 points (6 controls), each band's controls in turn; start-up cases at Q 10 with the creep check | fmin 4.3983 GHz, fmax 5.2873 GHz, overlap 54.52 MHz, all met; reach from the window centre 47.99 up and 46.24 MHz down over all bands, 62.37 up and 59.77 MHz down over the bands that cover 4.90 to 5.10 GHz (vco_reach_ss still open); Kvco 86.9 to 131.2 MHz/V at the centre; 36 points rerun, largest drift 0.196 MHz; band 15 at 0.35 V starts in 462 ns and band 0 at 1.26 V in 434 ns, both after a 900 ns rerun | 1371 s |
| `signoff sim ... vco --corner ff` | as at ss, two reruns of 24 ns | failed: band 0 at 0.945 V still moved -0.211 MHz after the second rerun (41 points rerun once, 16 twice); a third rerun of 48 ns added | 904 s |
| `signoff sim ... vco_temp --corner tt --at temp=-40,125` | from enable with the bias cell; range points at Q 11, start-up case band 15 at 0.35 V with Q 10; 450 ns runs, doubled when unsettled | -40 C: fmin 4.5298 GHz, fmax 5.4042 GHz, start-up ok in 478 ns (0.566 V swing); 125 C: fmin 4.5270 GHz, fmax 5.4027 GHz, start-up ok in 497 ns (0.652 V swing); both fmin runs needed the 900 ns rerun | 1776 s |
| `signoff sim ... vco_temp --corner ss --at temp=-40,125` | as at tt | -40 C: fmin 4.3943 GHz, fmax 5.2836 GHz, start-up ok in 551 ns (0.408 V swing, the amplitude loop at its limit); 125 C: fmin 4.3979 GHz, fmax 5.2866 GHz, start-up ok in 462 ns (0.593 V swing) | 2068 s |
| `signoff sim ... vco --corner ff` | reruns of 24, 36 and 48 ns | fmin 4.6793 GHz, fmax 5.5375 GHz, overlap 121.12 MHz, all met; reach 68.37 up and 87.63 MHz down over all bands, 71.64 and 91.67 MHz over the bands that cover 4.90 to 5.10 GHz; Kvco 143.8 to 216.0 MHz/V at the centre; 57 points rerun, none a third time, largest drift 0.195 MHz; band 15 at 0.35 V starts in 376 ns, band 0 at 1.44 V in 291 ns | 1170 s |
| `signoff sim ... vco_temp --corner ff --at temp=-40,125` | as at tt | -40 C: fmin 4.6790 GHz, fmax 5.5370 GHz, start-up ok in 376 ns (0.621 V swing); 125 C: fmin 4.6686 GHz, fmax 5.5222 GHz, start-up ok in 463 ns (0.707 V swing) | 1179 s |
| vco_settled_nodes, scratch driver | tt, band 7 at 0.85 V, 160 ns from rough presets | 4949.376 MHz, 31 nodes; the table's 16 ns point read 4949.40 MHz. Scratch 100 ns fresh runs of band 7 at 0.35 and 1.35 V read 4864.61 and 5021.16 MHz against the table's 4864.92 and 5021.83 MHz | 39 s |
| `signoff sim ... vco --corner tt` | as at ff | fmin 4.5282 GHz, fmax 5.4024 GHz, overlap 88.71 MHz, all met; reach 67.96 up and 79.17 MHz down over the bands that cover 4.90 to 5.10 GHz; 15 points rerun, largest drift 0.197 MHz; band 15 at 0.35 V starts in 478 ns, band 0 at 1.35 V in 349 ns | 926 s |
| `signoff sim ... vco_temp --corner ss --at temp=-40,125` | range as single tuning points (band 15 at the window bottom, band 0 at the top, each from rough presets for 40 ns, drift rule and reruns); start-up case judged on the swing in one 400 ns run (note 658) | -40 C: fmin 4.3939 GHz, fmax 5.2889 GHz, swing within 10% of 0.408 V at 212 ns; 125 C failed: ngspice aborted with a time step too small in the last step of band 15's 40 ns point | 157 s for both |
| `signoff sim ... vco_temp --corner ss --at temp=-40,125` | each range point run after its neighbouring band at the same control (band 14, band 1) | -40 C: fmin 4.3992 GHz, fmax 5.2902 GHz, start-up ok, within 10% of 0.408 V at 212 ns; 125 C: fmin 4.3986 GHz, fmax 5.2911 GHz, start-up ok, within 10% of 0.592 V at 89 ns; 3 and 5 points rerun | 333 s for both |
| `signoff sim ... vco --corner tt` | 96 points as before; both start-up cases judged on the swing in one 400 ns run | fmin 4.5282 GHz, fmax 5.4024 GHz, overlap 88.71 MHz, all met, the same as before; 15 points rerun, largest drift 0.197 MHz; band 15 at 0.35 V within 10% of 0.611 V at 65 ns, band 0 at 1.35 V within 10% of 0.631 V at 64 ns | 691 s |
| vco_table, scratch driver, four chains | tt, window bottom, centre and top, bands 0 to 3, 4 to 7, 8 to 11 and 12 to 15 in four ngspice runs at once | failed: the chain of bands 12 to 15 aborted with a time step too small in the last step of its first point (band 12 at 0.35 V, 40 ns from rough presets) | 336 s |
| vco_table, scratch driver, four chains | an aborted point run repeated once on a grid shifted by 0.1 ns | 48 points, 18 rerun once, largest drift 0.189 MHz; band 7 reads 4864.92, 4949.40 and 5021.84 MHz, as in the serial run; the chain of bands 12 to 15 needed the shifted repeat | 442 s, 133 s of wall |
| `signoff sim ... vco_temp --corner ss --at temp=-40,125` | range points after their neighbouring band, again on the committed code with the shifted repeat | the same figures; no run aborted | 333 s for both |
| `signoff sim ... vco --corner tt` | again on the committed code | the same figures; no run aborted | 671 s |
| `signoff sim ... vco_temp --corner ff --at temp=-40,125` | range points after their neighbouring band, one repeat shifted by 0.1 ns | -40 C: fmin 4.6790 GHz, fmax 5.5374 GHz, start-up ok, within 10% of 0.621 V at 53 ns; 125 C failed: band 1 at 1.44 V (first point of the fmax pair) aborted in its last step at 40 and at 40.1 ns. Scratch runs of the same deck aborted at 48 ns and ran through at 44 ns | 223 s for both |
| `signoff sim ... vco_temp --corner ff --at temp=-40,125` | repeats shifted by 0.1 and then 4 ns | -40 C: the same figures; 125 C: fmin 4.6692 GHz, fmax 5.5235 GHz, start-up ok, within 10% of 0.707 V at 43 ns, band 1 at 1.44 V ran through on the 4 ns shift; all met | 347 s for both |

CPU counts the Python processes with ngspice. The four chains cost more CPU than one (three more first points of 40 ns, and the shifted repeat when a run aborts) but cut the table's wall time from about 330 to 133 s at tt. Not run yet: `vco_table` at ss and ff in four chains, the `vco` bench at ss and ff and `vco_temp` at tt with the swing judgement. The abort in the last step of a fresh 40 ns point (note 658) is not understood, and the shifted repeats only make it less likely to stop a bench. The reach at ss (vco_reach_ss) is still short of 70 MHz each way.
