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

## Stepped tuning runs and start-ups that end once their rule holds, 2026-12-23

Schematic runs on the tree of commit c419ac6 ("points", "old") and of the stepped runs (note 820,
note 821; commit f363955 unless named). CPU is user time of the Python process and its ngspice
children. The machine was shared with other benches, at a load of about 1 to 20, so CPU figures of
runs at different times compare only roughly; a run and its comparison ran at about the same load
unless named. Scratch runs took the corner's header and cells from a `signoff sim` run folder of the
same corner (ff header from the `pump` bench's ff run at -40 C and 1.89 V, which is the ff corner).

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| `signoff sim ... vco --corner tt`, c419ac6 | 96 points, each band's controls in turn | fmin 4.53015 GHz, fmax 5.40496 GHz, overlap 87.967 MHz, as in the CI run; 3 points rerun, largest drift 0.185 MHz; start-up cases within 10% of 0.6115 and 0.6306 V at 66 and 64 ns | 535 s |
| vco_table, scratch, c419ac6 | tt, 48 points in four chains | table below; 5 points rerun | 215 s, 95 s of wall |
| vco_table, scratch, c419ac6 | ff, 48 points in four chains | table below | 481 s, 224 s of wall |
| scratch, PWL band steps | tt, 0.85 V, bands 0 up to 15, 20 ns a band | ran; releasing steps creep (band 8 0.92 MHz between its windows at 20 ns) | 74 s |
| scratch, PWL band steps | tt, 0.85 V, bands 15 down to 0 | aborted at the first step, 40 ns, time step too small (note 821) | 9 s |
| stepped, one run through 16 bands, scratch | tt, 0.85 V, base dwell 12 ns, extensions of 4 ns | band 8 needed six extensions (36 ns); 16 extensions in all; 0.01 to 1.93 MHz below the points | 66 s |
| band alone for 300 ns, scratch | tt, 0.85 V, bands 0, 8 and 15 | 5316.143, 4894.788 and 4597.435 MHz; the points read 1.70, 1.31 and 0.58 MHz higher | 67 to 69 s each |
| stepped, 60 ns a band, scratch | tt, 0.85 V | every band 0.2 to 1.4 MHz below the points; band 8 4894.669 and band 15 4597.445 MHz, within 0.12 MHz of the 300 ns runs | 220 s |
| stepped, one run a control, scratch | tt, three controls | band 8 at 1.35 V passed at once, 6.29 MHz below the points (note 820) | 206 s |
| stepped, one run a control, scratch | ff, three controls | band 8 at 0.895 V passed at once, 5.23 MHz below the points, in a ring (note 820); 106 extensions | 269 s |
| stepped, cut at the step from 7 to 8, stops on time, scratch | tt, three controls | worst 1.25 MHz from the points | 191 s |
| the same, scratch | ff | failed: the run of bands 8 to 15 at 0.35 V aborted at its first pause at 40, 40.1 and 44 ns (note 821) | |
| the same, stops half a step off the grid, scratch | ff and tt | failed: aborts at 40.002, 40.102 and 44.002 ns at both corners | |
| ff, 0.35 V, band 8, scratch | one run to 60 ns, and one paused on v(clock) at 38 ns and resumed | the pause is reported as an iteration limit; the resumed run reads 4945.2284 and 4945.2328 MHz over 38 to 46 and 46 to 59 ns, as the run straight through, taps within 75 nV | |
| stepped, pauses on v(clock), scratch (commit f363955 with ten extensions at most) | tt, three controls | table below; worst 1.25 MHz from the points; 27 extensions, at most three a band; no run aborted | 197 s, 38 s of wall |
| the same, scratch | ff, three controls | table below; worst 1.08 MHz from the points; 105 extensions, at most four a band; no run aborted | 269 s, 53 s of wall |
| `signoff sim ... vco --corner tt`, f363955 | 12 stepped runs (six controls, bands 0 to 7 and 8 to 15); start-up cases ending once the swing rule holds | fmin 4.52909 GHz, fmax 5.40503 GHz, overlap 88.185 MHz, all met; every point within 1.68 MHz of the old run's (band 12 at 1.35 V), 0.73 MHz lower on average; Kvco 110.0 to 171.8 MHz/V at the centre (108.5 to 164.0); 50 extensions, largest drift 0.200 MHz; start-up cases within 10% of 0.6163 and 0.6253 V at 66 and 64 ns, both ended at 120 ns | 443 s, 97 s of wall |
| `signoff sim ... vco_temp --corner ss`, f363955 | range points as stepped runs of two bands; start-up case ending once the swing rule holds | -40 C: fmin 4.39851 GHz, fmax 5.29019 GHz, swings 0.4515 and 0.5768 V, start-up ok, within 10% of 0.4091 V at 213 ns, 21 extensions (band 0 at 1.26 V eight); 125 C: fmin 4.40122 GHz, fmax 5.29160 GHz, swings 0.6017 and 0.6515 V, start-up ok, within 10% of 0.5772 V at 89 ns, 9 extensions | 166 s for both |
| `vco_temp` at ss, scratch, c419ac6 | the same headers | -40 C: fmin 4.40375 GHz, fmax 5.28955 GHz, swings 0.4542 and 0.5768 V, start-up within 10% of 0.4084 V at 212 ns; 125 C: fmin 4.40026 GHz, fmax 5.29338 GHz, swings 0.6140 and 0.6511 V, start-up within 10% of 0.5931 V at 90 ns; 6 points rerun at each | 300 s for both |
| band alone for 300 ns, and stepped with 60 ns a band, scratch | ss, band 15 at 0.35 V at -40 C, band 0 at 1.26 V at 125 C | 4396.444 and 4396.453 MHz; 5289.627 and 5289.656 MHz. The stepped bench reads 2.07 and 1.97 MHz higher, the points 7.30 and 3.75 MHz higher | 38 to 68 s each |
| `signoff sim ... stress --corner tt` | cases ending once the swing rule holds, 200 ns at most | 1.9052, 1.9086, 1.9111 V at -40, 27, 125 C, met; cases ran 100 to 160 ns | 404 s for three temperatures |
| `stress` at tt, scratch, c419ac6 | the same headers, 200 ns cases | 1.9055, 1.9086, 1.9111 V | 596 s for three temperatures |
| `signoff sim ... model --corner tt`, 9671c08 | the block fit on the stepped table (three controls, six runs) and the start-up that ends once its rule holds | every parameter fitted; fit_vco_startup 233.0 ns, fit_tank_dc 0.9941 V and fit_iq_swing_v 0.6258 V read from band 6's judged span; lock_time 12.663 us, phase margin 56.94 deg, bandwidth 2.597 MHz (CI run: 12.66 us, 56.93 deg, 2.60 MHz); fit CPU 360.9 s, of which VCO table 188.3 s, start-up 66.6 s, lag 48.1 s, own decks 50.2 s, pump 7.7 s | 479 s |
| `signoff sim ... stress --corner tt` with the planted fault `bank_drain_vdd` applied, a38c8bf | cases ending once the swing rule holds | 2.6128 to 2.6776 V at the three temperatures, missed as it must be; the tree restored after | 325 s for three temperatures |

The start-up runs side by side at tt (scratch drivers on the same header; the old runs at a load
near 20, the new near 1):

| Start-up | Old run | New run |
|---|---|---|
| fit, band 7 at 0.85 V, Q 11 (`vco_startup`) | 241.2 ns, final 4943.906 MHz, 450 ns, 94.5 s | 233.0 ns, final 4943.854 MHz, ended at 300 ns, 67.4 s |
| case, band 15 at 0.35 V, Q 10 (`startup_case`) | 66 ns, 0.6115 V, 400 ns, 83.8 s | 66 ns, 0.6163 V, ended at 120 ns, 27.1 s |
| case, band 0 at 1.35 V, Q 10 | 64 ns, 0.6306 V, 400 ns, 85.9 s | 64 ns, 0.6253 V, ended at 120 ns, 27.2 s |

From the new start-up time on, the old 450 ns run's 10-cycle frequency stays within 0.253 MHz of
its own final frequency, the rule's 0.2 MHz and the 0.05 MHz that the creep check allows the last
window. The swing cases stay within 7.4 and 6.2% of the old runs' final swings from the new times
on, inside the rule's 10%.

Tuning tables at tt and ff (MHz, at the taps), the old points beside the stepped runs:

tt:

| Band | 0.350 V, points | 0.350 V, stepped | 0.850 V, points | 0.850 V, stepped | 1.350 V, points | 1.350 V, stepped |
|---|---|---|---|---|---|---|
| 0 | 5212.871 | 5212.871 | 5317.840 | 5316.630 | 5404.787 | 5405.026 |
| 1 | 5158.452 | 5158.095 | 5259.036 | 5258.599 | 5344.891 | 5343.850 |
| 2 | 5105.280 | 5104.541 | 5202.087 | 5202.077 | 5285.327 | 5284.836 |
| 3 | 5053.579 | 5053.192 | 5148.184 | 5147.870 | 5227.987 | 5227.696 |
| 4 | 5002.049 | 5001.406 | 5093.603 | 5093.216 | 5171.889 | 5170.809 |
| 5 | 4953.834 | 4953.172 | 5042.945 | 5042.383 | 5117.894 | 5117.673 |
| 6 | 4906.311 | 4905.150 | 4992.236 | 4991.777 | 5065.965 | 5064.760 |
| 7 | 4860.322 | 4859.574 | 4944.449 | 4943.823 | 5015.214 | 5014.804 |
| 8 | 4813.452 | 4813.452 | 4896.095 | 4895.106 | 4964.418 | 4964.252 |
| 9 | 4770.318 | 4770.102 | 4849.925 | 4849.610 | 4916.614 | 4916.819 |
| 10 | 4727.614 | 4726.985 | 4805.369 | 4804.395 | 4870.252 | 4869.761 |
| 11 | 4686.355 | 4685.832 | 4761.736 | 4761.306 | 4824.959 | 4824.917 |
| 12 | 4644.795 | 4643.543 | 4718.931 | 4717.735 | 4780.026 | 4778.857 |
| 13 | 4605.828 | 4605.045 | 4677.500 | 4676.821 | 4737.326 | 4737.017 |
| 14 | 4567.249 | 4566.310 | 4637.310 | 4636.151 | 4695.557 | 4694.902 |
| 15 | 4529.888 | 4529.093 | 4598.014 | 4597.274 | 4654.939 | 4654.495 |

ff:

| Band | 0.350 V, points | 0.350 V, stepped | 0.895 V, points | 0.895 V, stepped | 1.440 V, points | 1.440 V, stepped |
|---|---|---|---|---|---|---|
| 0 | 5311.152 | 5311.228 | 5439.071 | 5439.198 | 5538.598 | 5538.145 |
| 1 | 5261.909 | 5261.823 | 5386.300 | 5385.853 | 5482.940 | 5482.087 |
| 2 | 5213.214 | 5212.888 | 5334.091 | 5333.741 | 5427.946 | 5427.734 |
| 3 | 5166.416 | 5165.919 | 5284.080 | 5283.797 | 5375.334 | 5374.789 |
| 4 | 5119.090 | 5118.641 | 5233.762 | 5233.272 | 5322.598 | 5321.808 |
| 5 | 5074.920 | 5074.257 | 5186.538 | 5185.991 | 5272.943 | 5272.385 |
| 6 | 5031.151 | 5030.221 | 5139.566 | 5139.288 | 5223.726 | 5223.227 |
| 7 | 4988.714 | 4988.061 | 5095.076 | 5094.261 | 5176.694 | 5176.114 |
| 8 | 4945.286 | 4945.286 | 5049.241 | 5048.404 | 5128.493 | 5127.418 |
| 9 | 4905.398 | 4905.077 | 5006.435 | 5005.755 | 5084.028 | 5083.086 |
| 10 | 4865.732 | 4865.204 | 4963.927 | 4963.679 | 5039.814 | 5039.268 |
| 11 | 4827.327 | 4826.852 | 4923.689 | 4923.102 | 4997.469 | 4996.808 |
| 12 | 4788.192 | 4787.942 | 4882.225 | 4881.844 | 4954.349 | 4953.914 |
| 13 | 4752.128 | 4751.464 | 4843.916 | 4843.278 | 4914.107 | 4913.459 |
| 14 | 4715.800 | 4715.148 | 4805.724 | 4804.828 | 4874.149 | 4873.367 |
| 15 | 4680.724 | 4680.117 | 4768.615 | 4767.904 | 4835.659 | 4834.860 |

Every band at every control agrees within 2 MHz (worst 1.25 MHz at tt, band 12 at 0.35 V, and
1.08 MHz at ff, band 8 at 1.44 V), so the stepped runs replace the points in `vco_table` and in the
`vco` bench. We hold the two within 2 MHz because the points themselves are not nearer than that to
the settled frequency: they read 0.6 to 1.7 MHz high at tt and 3.8 to 7.3 MHz high at ss against a
band run alone for 300 ns, where the stepped runs read -0.5 to +0.5 MHz at tt and about 2 MHz high
at ss. The drift rule's 0.2 MHz bounds the slope over 3 ns, not the distance to the settled value,
so it cannot serve as the tolerance between two methods. At 2 MHz the model's lock point moves by at
most 23 mV of vctrl at the lowest centre gain (87 MHz/V at ss), a band overlap by at most 4 MHz
against the row's 10 MHz and the 53.6 MHz at ss, and the band that the search keeps by a tenth of
a frequency count (20 MHz). The stepped values are lower than the points' in 94 of the bench's 96
places at tt and in 45 and 46 of the table's 48 at tt and ff. Band 0 at 0.35 V, which both start
from the same presets for 40 ns, agrees within 1 kHz.

CPU against the plan's budgets: `vco` 443 s at tt (400 s budget; the old bench 535 s), `vco_temp`
83 s a temperature at ss (120 s; the old bench 150 s), `stress` 135 s a condition at tt (120 s;
the old bench 199 s). The stepped table at three controls takes 197 s at tt and 269 s at ff, against
215 and 481 s for the points: at tt the runs spend about as many nanoseconds as the points did, and
the saving comes where the points needed many reruns. The first band of each run needs its 40 ns
lead, and a band after a releasing step 16 to 28 ns.

After the `vco_temp` run at ss, where band 0 at 1.26 V and -40 C took eight of the ten longer dwells
then allowed, a band may take fifteen (commit 9671c08). No band of the tables or of the `vco`
run at tt took more than four.

## Tail headroom, swing over temperature and the amplitude loop's step, 2026-12-23

Schematic runs for design review G2, G3 and G4 (notes 840 to 843). Commit 923b109 holds the new
tail reference, replica, set point and loop compensation, the `amp_step` bench and the swing hold
in `vco_temp` on both bands of a range point; 4b98fa9 holds the swing on the read band alone and
changes no circuit. Every `signoff sim` run had `-j 1` and BENCH_WORKERS set to 1 to 3 so that at
most three ngspice processes ran at once, beside other benches on the same machine (load
3 to 6). CPU is what the bench prints: its Python process and ngspice children. Scratch runs used a
header made from a `signoff sim` run folder's, with the kit's corner files swapped.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| scratch operating point, `bias` and `vco_core`, main's schematic | ctl forced to vdd, taps and centre tap at 1.0 V | tail ceiling 5.43 mA at ss, -40 C, 1.71 V (pcas 0.185 V); 8.61, 8.55, 8.72 and 13.73 mA at ss 125 C, tt 27 C, ff -40 C and ff 125 C | seconds |
| the same, M5 12 units, M6 to M9 lvt | | 8.82 mA at ss, -40 C, 1.71 V (pcas 0.457 V); 13.39, 13.74, 14.26 and 22.34 mA | seconds |
| scratch transient, band 15 at 0.35 V, Q 11, 200 ns from the presets, tail change only | ss -40 C, ss 125 C, tt 27 C | swing 0.5717, 0.6511 and 0.6364 V (largest sample, last 10 ns), the loop in control at ss and -40 C | 47 s each |
| the same, replica one 2 um device at 40 uA, step 0.14 of vdd | ss -40 / 125 C, tt 27 / 125 C, ff -40 / 125 C | 0.5646 / 0.5424, 0.5898 / 0.5752, 0.6335 / 0.6147 V | 40 to 45 s each |
| `signoff sim ... amp_step --corner ff --at temp=125`, old compensation (R14 20 kOhm, C14 0.8 pF, M29 to ground, presets at vdd - 0.6 V) | band 0 at the window top, Q 12, 5 uA set-point step | rings at about 125 MHz: step 21.1 mV, overshoot 70.8%, settling 23 ns | 50 s |
| the same, `--corner tt --at temp=27` | | step 24.8 mV, overshoot 85.1%, settling 44 ns | 73 s |
| `amp_step`, R14 5 kOhm, C14 3.2 pF, ctl preset to vpre, presets at vdd - 0.8 V, ff 125 C, tt 27 C, ss -40 C | | overshoot 0.4, 0.1 and 0.8%, settling 10, 5 and 40 ns, swing within 0.02, 0.005 and 0.21% over the last 40 ns | 68, 63, 90 s |
| `signoff sim ... vco_temp --corner tt --at temp=27`, 923b109 | typical's figure for the swing rows | fmin 4.5258 GHz, fmax 5.4048 GHz, swings 0.5852 and 0.5969 V, start-up within 10% of 0.5629 V at 72 ns, 7 extensions | 113 s |
| `signoff sim ... amp_step --corner tt,ss,ff`, 923b109 | -40 / 125 C | every row met (overshoot at most 10.5%, settling at most 40 ns, modulation at most 0.21%) | 47 to 70 s a condition |
| `signoff sim ... vco_temp --corner ss`, 923b109 | | -40 C: swings 0.5547 / 0.5768 V, 21 extensions, start-up 0.5169 V at 143 ns; 125 C: 0.5371 / 0.5525 V, 12 extensions, start-up 0.5028 V at 108 ns | 158 / 150 s |
| the same, `--corner ff` | | -40 C: 0.6296 / 0.6393 V; 125 C: 0.6108 / 0.6207 V; start-up at 55 and 43 ns | 100 / 102 s |
| the same, `--corner tt` | | -40 C: 0.5904 / 0.6024 V; 125 C: 0.5707 / 0.5823 V; start-up at 70 and 84 ns | 126 / 140 s |
| `signoff sim ... stress --corner tt`, 923b109 | from enable, four cases a condition | 1.9041, 1.9071, 1.9097 V at -40, 27, 125 C, met | 164 / 153 / 177 s |
| the same, `--corner ss` | | 1.9049, 1.9061, 1.9083 V, met | 191 / 189 / 194 s |
| the same, `--corner ff` | | 1.9030, 1.9123, 1.9079 V, met | 157 / 150 / 141 s |
| `signoff sim ... vco --corner ss`, 4b98fa9 | | fmin 4.38676 GHz, fmax 5.28008 GHz, overlap 54.62 MHz, all met; the lock bands reach 58.18 MHz up and 64.71 MHz down from the window centre (main: 62.73 and 59.63), short of 70 MHz (vco_reach_ss); Kvco 91.4 to 142.5 MHz/V; 63 extensions, largest drift 0.197 MHz; start-up cases 0.5028 V at 108 ns and 0.5248 V at 73 ns | 670 s |
| the same, `--corner tt` | | fmin 4.52553 GHz, fmax 5.40606 GHz, overlap 87.43 MHz, all met; reach 66.63 up and 80.20 MHz down in the lock bands; Kvco 112.9 to 168.4 MHz/V; swings 0.580 to 0.605 V; 25 extensions; start-up cases 0.5629 V at 72 ns and 0.5788 V at 61 ns | 555 s |
| `signoff sim ... model --corner tt`, 4b98fa9 | block fit with BENCH_WORKERS=1 | every parameter fitted; fit_vco_startup 215.7 ns (233.0 in model run 31), fit_tank_dc 1.008 V, fit_iq_swing_v 0.5885 V (0.6258); lock_time 12.663 us, phase margin 52.95 deg, bandwidth 2.614 MHz (run 31: 12.663 us, 52.65 deg, 2.593 MHz) | fit 485 s (VCO table 243, start-up 91, lag 68, own decks 71, pump 12), model 165 s, 11 min of wall |
| `signoff sim ... vco_temp --corner ss`, 4b98fa9 | swing held on the read band only | -40 C: swings 0.5549 / 0.5764 V, 20 extensions; 125 C: 0.5355 / 0.5519 V, 8 extensions; fmin, fmax and start-up as before | 156 / 123 s |
| the same, `--corner ff` | | -40 C: fmin 4.6859 GHz, fmax 5.5597 GHz, swings 0.6298 / 0.6401 V; 125 C: 4.6733 / 5.5453 GHz, 0.6114 / 0.6218 V; start-up at 55 and 43 ns; every row met | 84 / 76 s |
| the same, `--corner tt` | | -40 C: 4.5281 / 5.4065 GHz, 0.5900 / 0.6023 V; 125 C: 4.5256 / 5.4094 GHz, 0.5698 / 0.5832 V; start-up at 70 and 84 ns; every row met | 84 / 100 s |
| the same, `--corner tt --at temp=27` | | 4.5258 / 5.4049 GHz, swings 0.5848 / 0.5967 V, start-up 0.5629 V at 72 ns | 86 s |
| `signoff sim ... vco --corner ff`, 4b98fa9 | | fmin 4.68586 GHz, fmax 5.55964 GHz, overlap 126.58 MHz, all met; reach 75.08 up and 94.59 MHz down in the lock bands; Kvco 125.6 to 182.3 MHz/V; swings 0.627 to 0.644 V; 1 extension; start-up cases 0.6144 V at 55 ns and 0.6260 V at 51 ns | 533 s |
| `signoff sim ... amp_step --corner tt --at temp=27`, aabf5dc | | swing 0.5960 to 0.6203 V, step 24.3 mV, overshoot 0.03%, settling 5 ns, modulation 0.005%, every row met | 52 s |
| `signoff sim ... amp_step --corner tt,ss,ff -j 3`, 8ae25f3 | the bench's hold flag and block edges corrected | every figure within 0.02 percentage points or 0.01 mV of the 923b109 run, every row met; table below | 45 to 82 s a condition |

`amp_step` at 8ae25f3, band 0 at the window top, Q 12, the corner's supply:

| Corner, temperature | Swing before / after | Step | Overshoot | Settling | Modulation | CPU |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.6012 / 0.6252 V | 24.0 mV | 0.83% | 5 ns | 0.018% | 60 s |
| tt, 125 C | 0.5827 / 0.6090 V | 26.3 mV | 0.17% | 8 ns | 0.013% | 54 s |
| ss, -40 C | 0.5746 / 0.6009 V | 26.3 mV | 0.81% | 40 ns | 0.21% | 82 s |
| ss, 125 C | 0.5512 / 0.5811 V | 29.9 mV | 0.26% | 20 ns | 0.095% | 57 s |
| ff, -40 C | 0.6388 / 0.6580 V | 19.1 mV | 10.5% | 6 ns | 0.036% | 45 s |
| ff, 125 C | 0.6219 / 0.6440 V | 22.1 mV | 0.65% | 10 ns | 0.023% | 51 s |

The first runs of `amp_step` read the crest with a wrong parabola (the slope term of the vertex),
which showed the sampling phase's slide as a 3 mV sawtooth. The old-compensation runs and the
three runs with the new compensation before 923b109 are given as read again from their records with the corrected
envelope; the table's runs used it. The ff, -40 C overshoot is a single 2 mV excess within 4 ns of
the step, with no ring after it.

The swing rows take typical's figure from the 923b109 run at tt and 27 C (0.5852 and 0.5969 V),
10% each way: `vco_temp_swing_min` at least 0.527 V, `vco_temp_swing_max` at most 0.657 V. At
4b98fa9 the smaller swing reads 0.5355 V at its lowest (ss, 125 C) and the larger 0.6401 V at its
highest (ff, -40 C), so both rows are met at every corner and temperature end, the low end with
1.6% to spare. From -40 to 125 C the swing now falls by 2.9 to 4.3% at each corner, where it rose
by about 15% before. Typical's swing is 2 to 6% lower than before the change (0.585 to 0.605 V
against 0.611 to 0.631 V in the start-up cases and 0.6258 V in the fit), and the ss, 125 C swing
0.536 to 0.552 V against 0.60 to 0.65 V.

CPU against the budgets a run: `vco` 670 / 555 / 533 s at ss / tt / ff against 400 s (CI run of
f2341ae: 552 / 468 / 622 s); `vco_temp` 156 / 123 s at ss, 84 / 100 s at tt and 84 / 76 s at ff
against 120 s a temperature, so ss is over; `stress` 141 to 194 s a condition against 120 s (CI
run: 94 to 148 s); `amp_step` 45 to 82 s a condition against 120 s. The runs shared the machine
with other benches, so their CPU may read higher than a CI run's. As measured, `vco`,
`stress` and `vco_temp` at ss are over their budgets.

## Centre-tap amplifier and presets from enable, 2026-12-24

Schematic runs for design review J2, J9 and J10 (notes 860 and 861). Commit 02439ba holds the
circuit (M13, M14 and M15 on lvt devices, the sense divider at one half, C16), fb0bb4e the benches
with a start-up of their own for the presets, and c65eec0 the presets from the start-up cases
(the later runs). Every `signoff sim` run had BENCH_WORKERS=3 and `nice -n 5`, beside other benches on the
same machine (load 6 to 10), so CPU reads about twice a quiet run's (the same `vco_temp` at tt took
84 / 92 s in the CI run of c5a4887 and 215 / 198 s here, with the new circuit and the old presets).
Scratch runs used headers made from a `signoff sim` run folder's with the kit's corner files swapped,
`set num_threads=1`, and a start-up deck like `vco_startup.sp` (band 7 at the window centre, Q 11,
unless named). "Target" is the reference times the centre tap over the sense node, averaged over
the last 10 ns. A scratch start-up of 250 to 300 ns took 110 to 130 s of CPU.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| `signoff sim ... amp_step --corner tt`, 9b0db3b (main) | old circuit, rough presets | overshoot 0.83 / 0.17%, settling 5 / 8 ns, modulation 0.018 / 0.013% at -40 / 125 C, every row met | 69 / 70 s |
| scratch start-up, 300 ns, main's circuit | tt, 27 C | centre tap 0.8395 V against 0.9998 V, `ota_d` 0.068 V, `otas` still charging (0.94 V at 300 ns), swing 0.590 V | 111 s |
| the same, M13 pfet_01v8_lvt W 30 | tt 27 C, ss 125 C, ff -40 C | centre tap 0.9967 / 0.9483 / 1.0443 V against 1.0003 / 0.9502 / 1.0505 V | 113 to 128 s each |
| the same, with device currents | ss -40 C, ff 125 C, tt 27 C | M13 at ss, -40 C: 0.17 V across it, saturation voltage 0.21 V (`otas` 1.537 V at 1.71 V), so in triode; errors -2.3, -5.8, -3.6 mV | about 125 s each |
| the same, M14 and M15 pfet_01v8_lvt W 80 L 0.5, divider one third | ss -40 C, ff 125 C, tt 27 C | errors -12, -64 and -19.5 mV; M14 in triode at ff, 125 C (0.19 V against 0.21 V) | about 125 s each |
| the same, divider one half (R4 = R5 74.4 um, R6 196.16 um, R7 74.85 um) | ss -40 C, ff 125 C, tt 27 C | errors -7.0, -19.6 and -10.9 mV: amplifier gain 17 (M14 and M15 gds 53 and 55 uS, operating point) | about 125 s each |
| scratch operating points, tt, `ctl` held at 0.986 V | input L and W: 0.5 / 80, 1 / 80, 1 / 160, 0.8 / 120, 1.5 / 120 um; regular inputs | amplifier gain 17, 41, 43, 31, 53; 72 with regular inputs at one third | seconds |
| scratch start-up, inputs lvt W 80 L 1, divider one half | ss -40 C, ff 125 C, tt 27 C | errors -3.1, -8.0, -4.5 mV; M13 0.34 / 0.76 / 0.54 V across against 0.21 / 0.40 / 0.28 V; the centre tap rings at about 8 MHz after start-up (1.086 V at 80 ns, 0.993 V at 160 ns at tt) | about 125 s each |
| scratch AC loop gain, loop cut at M14's gate, the same circuit | tt 27 C | DC 396, crossover 6.0 MHz, phase margin 47.2 deg, gain margin 23.3 dB | seconds |
| the same, C5 doubled / M13 W 18 / C3 1 um / C16 14 x 14 um across R4 | tt 27 C | phase margin 44.9 / 56.5 / 52.4 / 75.9 deg | seconds |
| the same with C16 | tt -40, 27, 125 C; ss -40, 125 C; ff -40, 125 C | phase margin 74.4 to 77.1 deg, gain margin 43.7 to 44.8 dB, crossover 5.3 to 8.8 MHz (note 860) | seconds |
| scratch start-up with C16 (the committed circuit) | ss -40 C, ff 125 C, tt 27 C | errors -3.1, -8.1, -4.4 mV (0.9475 / 0.9506, 1.042 / 1.0502, 0.9962 / 1.0006 V), no ringing | about 125 s each |
| `signoff sim ... vco_temp --corner tt`, 02439ba | new circuit, rough presets | -40 C: fmin 4.5305, fmax 5.4067 GHz, swings 0.5917 / 0.6034 V; 125 C: 4.5257 / 5.4013 GHz, 0.5704 / 0.5825 V; start-up at 71 / 86 ns; every row met | 215 / 198 s |
| `signoff sim ... amp_step --corner tt`, fb0bb4e | from enable, no presets | step at 260 / 280 ns; overshoot 0.56 / 0.59%, settling 24 / 23 ns, modulation 0.134 / 0.157%, centre tap -5.21 / -4.78 mV from its target at -40 / 125 C; every row met | 224 / 245 s |
| `signoff sim ... vco_temp --corner tt`, fb0bb4e | presets from a start-up of their own (band 7, Q 11, ended at 200 ns) | fmin 4.5304 / 4.5257 GHz, fmax 5.4069 / 5.4013 GHz, swings 0.5908 to 0.6038 V, centre tap -5.41 / -5.38 mV; every row met | 335 / 349 s |
| scratch `vco_settled_nodes`, the tree after fb0bb4e with its presets from the start-up cases | tt, band 6 at 0.90 V, header and cells of the `vco` run's folder | 4996.209 MHz, centre tap 0.9969 V, `vgb` 0.6027 V, 31 nodes; the start-up held at 200 ns | 129 s |
| scratch start-ups, 250 ns, main's circuit and 02439ba | tt 27 C, ss 125 C, ff -40 C; band 7 at the window centre less and plus 50 mV | table below | 110 to 130 s each, 12 runs |
| `signoff sim ... vco --corner tt`, presets from the start-up case of band 0 | | fmin 4.52679 GHz, fmax 5.40225 GHz, overlap 88.23 MHz; the lock bands reach 67.08 MHz up and 79.64 MHz down from the window centre; Kvco 108.05 to 168.79 MHz/V at the centre; swings 0.581 to 0.597 V; centre tap -5.74 mV from its target, the table's centre tap at most 3.22 mV from the start-up's; both start-up cases start; every row met. The figures that the summary line leaves out (band 7's, the extensions, CPU) were lost: the next `vco` run emptied the run folder before its `command.log` was read | not read, 1464 s of wall |
| `signoff sim ... vco --corner ss`, the same tree | | fmin 4.39711 GHz, fmax 5.28829 GHz, overlap 54.98 MHz; the lock bands reach 62.92 MHz up and 60.12 MHz down from the window centre (58.18 and 64.71 on c5a4887), still short of 70 MHz (`vco_reach_ss`); Kvco 85.4 to 137.3 MHz/V at the centre, band 7 4809.52 MHz and 107.75 MHz/V there; swings 0.518 to 0.554 V; 74 extensions, largest drift 0.19996 MHz; centre tap 0.94734 V, -4.74 mV from its target at the end of the start-up case of band 0 (240 ns), the table's centre tap at most 7.37 mV from it; start-up cases 0.5063 V at 117 ns and 0.5360 V at 98 ns; every row met | 1292 s |
| `signoff sim ... vco --corner ff`, the same tree | | fmin 4.67872 GHz, fmax 5.53723 GHz, overlap 119.65 MHz; the lock bands reach 70.59 MHz up and 91.37 MHz down (75.08 and 94.59 on 4b98fa9); Kvco 144.7 to 212.5 MHz/V at the centre (125.6 to 182.3 on 4b98fa9, whose table held the centre tap at its 1.0 V preset), band 7 5092.45 MHz and 176.38 MHz/V there; swings 0.628 to 0.639 V; no extension, largest drift 0.191 MHz; centre tap 1.04349 V, -8.67 mV from its target (160 ns), the table's at most 1.34 mV from it; start-up cases 0.6094 V at 58 ns and 0.6309 V at 59 ns; every row met | 787 s |
| `signoff sim ... amp_step --corner ss`, up to 40 checks before the step | from enable | step at 320 / 340 ns, past the 300 ns that 20 checks allowed; overshoot 1.32 / 0.88%, settling 48 / 34 ns, modulation 0.374 / 0.277%, centre tap -3.63 / -3.11 mV at -40 / 125 C; every row met | 252 / 252 s |
| `signoff sim ... vco_temp --corner ss`, the same tree | | -40 C: fmin 4.3986, fmax 5.2885 GHz, swings 0.5628 / 0.5786 V, 16 extensions, centre tap -3.79 mV; 125 C: 4.3978 / 5.2875 GHz, 0.5403 / 0.5526 V, 12 extensions, -2.46 mV; start-up within 10% at 152 / 129 ns, state held at 240 ns; every row met | 317 / 295 s |
| `signoff sim ... amp_step --corner ff`, the same tree | from enable | step at 220 / 240 ns; overshoot 0.36 / 0.38% (10.53% at -40 C in the CI run of c5a4887, from the old presets), settling 12 / 20 ns, modulation 0.070 / 0.091%, centre tap -8.09 / -7.54 mV at -40 / 125 C; every row met | 142 / 149 s |
| `signoff sim ... vco_temp --corner ff`, the same tree | | -40 C: fmin 4.6790, fmax 5.5370 GHz, swings 0.6304 / 0.6401 V, 2 extensions, centre tap -7.56 mV; 125 C: 4.6669 / 5.5199 GHz, 0.6112 / 0.6212 V, 4 extensions, -6.64 mV; start-up within 10% at 63 / 67 ns, state held at 160 ns; every row met | 148 / 142 s |
| `signoff sim ... vco_temp --corner tt`, presets from the start-up case of band 15 | the start-up case runs on until the centre tap holds (180 / 200 ns) | -40 C: fmin 4.5305, fmax 5.4067 GHz, swings 0.5925 / 0.6031 V, centre tap -5.40 mV from its target; 125 C: 4.5260 / 5.4013 GHz, 0.5723 / 0.5832 V, -4.09 mV; start-up within 10% at 79 / 93 ns (71 / 86 ns with the shorter run, whose final level is read earlier); 7 extensions each; every row met | 185 / 197 s |
| `signoff sim ... stress --corner tt`, the same tree | from enable, four cases a condition | 1.9049, 1.9079, 1.9102 V at -40, 27, 125 C and 1.89 V (1.9041, 1.9071, 1.9097 V on 923b109), met | 310 / 314 / 351 s |
| scratch start-up, 150 ns, main's circuit and 02439ba side by side | tt, 27 C | 37521 time points each; 86.9 s on main's circuit, 100.8 s on the new one, so the new circuit costs about 16% more CPU a point and the rest of the rise in this session's figures is the machine's load | 87 / 101 s |

Before and after the centre-tap change, from the scratch start-ups from enable above (band 7, Q 11,
the corner's supply, 250 ns). The frequency at the window centre is the mean of the runs 50 mV
either side of it, and Kvco their difference over 0.1 V. The centre tap and swing are those of the
same runs, over the last 10 and 20 ns.

| Corner | Circuit | Centre tap (target) | Band 7 at the window centre | Kvco at the window centre | Tap swing |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | main, 9b0db3b | 0.840 V (1.000 V) | 4955.3 MHz | 122.6 MHz/V | 0.589 V |
| tt, 27 C, 1.8 V | 02439ba | 0.997 V (1.001 V) | 4941.4 MHz | 134.7 MHz/V | 0.587 V |
| ss, 125 C, 1.71 V | main, 9b0db3b | 0.866 V (0.952 V) | 4817.9 MHz | 113.3 MHz/V | 0.536 V |
| ss, 125 C, 1.71 V | 02439ba | 0.949 V (0.953 V) | 4809.5 MHz | 107.4 MHz/V | 0.534 V |
| ff, -40 C, 1.89 V | main, 9b0db3b | 0.777 V (1.050 V) | 5114.8 MHz | 128.9 MHz/V | 0.633 V |
| ff, -40 C, 1.89 V | 02439ba | 1.043 V (1.051 V) | 5092.6 MHz | 176.2 MHz/V | 0.633 V |

On main's circuit the centre tap from enable sat 86 to 273 mV under its target and the benches'
1.0 V presets hid it. With the tap at its target, band 7 runs 8 to 22 MHz lower at the same control,
and at ff the varactor's bias, which hangs from the centre tap, moves Kvco at the window centre by
37%. The `vco` bench's own table on the presets from enable reads band 7 at the window centre at
4809.52 MHz and 107.75 MHz/V at ss and 5092.45 MHz and 176.38 MHz/V at ff, in line with these
runs; its figures for band 7 at tt were lost with the run folder.

## Bench CPU, 2026-12-24

Work on the CPU of `vco`, `stress`, `amp_step` and `vco_temp` without moving their figures, against
the CI run of 703c1db (CI record run 12), whose run folders were read as kept. Every `signoff sim`
run had `-j 1`, BENCH_WORKERS=3 and `nice -n 5`, beside other benches on the same machine (load 2 to
6), so at a load over 5 the benches ran fewer cases at once. Scratch decks ran under /tmp with the
sign-off's ngspice init and `set num_threads=1`. The re-readings of the CI run's records are Python
on the kept files and ran no ngspice. In that run every bench took 0.7 to 0.9 s of CPU a simulated
nanosecond, and about 3.1 Newton iterations a time point at the 4 ps ceiling, so the CPU follows the
simulated time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| scratch, the CI run's `c0_r0` deck of the `vco` table at tt, to 4 ps, 2 ns and 5 ns | band 0 at 0.35 V from the CI run's presets | the netlist and operating point take about 1 s; 1272 time points in 5 ns, 3975 Newton iterations, device load 74% of the analysis time | 1 / 3 / 4.4 s |
| scratch, the same deck to 40 ns (the first dwell), default options and `reltol` 2e-3 | | 31375 against 30790 iterations, 14.77 against 14.86 s of analysis, so no saving; band 0 reads 5210.0269 MHz, the CI run's judged span the same, and 5210.0308 MHz with the option, swing 0.59203 against 0.59256 V. A first pair to 40.01 ns (with 5e-3 as well) ended the default run with the last-step abort; the option is not taken | 15 / 15 s (20 / 27 s in the first pair) |
| the default 40 ns record above, read in 6 ns spans ending every 2 ns | | band 0 within 0.15 MHz of its 40 ns frequency from 24 ns, but the centre tap still falls 1.6 mV and the swing rises 0.7 mV from 24 to 40 ns, and every later band of the run carries that state, so the first dwell stays at 40 ns | no ngspice |
| the CI run's 36 `stress` records (9 conditions, 4 cases), the swing rule re-judged on grids of 20, 10, 5, 2 and 1 ns from 100 ns | | the 20 ns grid gives every case's CI stop. Simulated time of the 36 cases 4960, 4780, 4690, 4570 and 4556 ns. `vmax_v` is the CI figure at 8 of 9 conditions on every grid; at ss, -40 C 1.9054 V reads 1.9053, 1.9052, 1.9051 and 1.9051 V. On the 2 ns grid the case of band 15 at 0.35 V, ss, 125 C stops at 102 ns on the swing's dip after its overshoot (note 915) | no ngspice |
| the CI run's six `amp_step` records, the post-step rule re-judged with its first check 100, 80, 60 and 40 ns after the step | | only 100 ns gives the CI figures (all six held at their first check). At 80 ns five of the six hold at once, with overshoot 40 to 58% higher (0.5620 to 0.8591% at tt, -40 C) and modulation 43 to 65% higher; ss, -40 C still holds only at 100 ns. The first check stays at 100 ns | no ngspice |
| the CI run's start-up records of the `vco` band 15 case and of the model fit's `vco_startup`, tt, ss and ff, on grids of 10, 5 and 2 ns | | at ss the `vco` case holds at 130 ns on a 10 ns grid with 0.4577 V and 85 ns against 200 ns, 0.5063 V and 117 ns (note 915); `fit_vco_startup` at tt reads 155.11 ns on a 10 ns grid against 154.10 ns. The start-up grids stay | no ngspice |
| `signoff sim ... stress --corner tt`, 97e8b10 | judged every 2 ns | 1.9049, 1.9079, 1.9102 V at -40, 27, 125 C, the CI run's figures exactly; cases ran 120 / 120 / 128 / 128, 128 / 128 / 134 / 134 and 136 / 140 / 144 / 144 ns against 120 / 120 / 140 / 140, 140 ns each and 140 / 140 / 160 / 160 ns | 310 / 219 / 304 s (CI: 403.1 / 405.3 / 350.6 s) |
| `signoff sim ... stress --corner ss`, 97e8b10 | judged every 2 ns | stopped by hand after about 40 s, once the 2 ns grid was seen to stop on the swing's dip; no figure | not read |
| `signoff sim ... stress --corner tt`, a06262d | judged every 5 ns | 1.9049, 1.9079, 1.9102 V at -40, 27, 125 C, the CI run's figures exactly; cases ran 120 / 120 / 130 / 130, 130 / 130 / 135 / 135 and 140 / 140 / 145 / 145 ns, 1595 ns in all against 1680 ns in the CI run. The load was near 6, so the bench ran one case at a time and each nanosecond cost more CPU than in the 2 ns run above | 326.1 / 318.2 / 360.9 s |
| `signoff sim -j 3 ... stress --corner ss` with BENCH_WORKERS=1, a06262d | judged every 5 ns, one case at a time in each of the three conditions | 1.9052, 1.9066, 1.9089 V at -40, 27, 125 C against 1.9054, 1.9066, 1.9089 V in the CI run (the -40 C figure as the CI records read on a 5 ns grid); cases ran 130 / 125 / 145 / 145, 140 / 135 / 155 / 150 and 155 / 155 / 170 / 100 ns, 1705 ns in all against 1800 ns | 367.6 / 383.6 / 382.5 s (CI: 332.4 / 338.4 / 345.7 s) |
| `signoff sim -j 3 ... stress --corner ff` with BENCH_WORKERS=1, a06262d | as at ss | 1.9030, 1.9123, 1.9085 V at -40, 27, 125 C, the CI run's figures exactly; cases ran 110 / 110 / 115 / 115, 115 / 115 / 120 / 120 and 115 / 120 / 125 / 125 ns, 1405 ns in all against 1480 ns | 287.2 / 330.6 / 337.9 s (CI: 320.9 / 307.4 / 346.6 s) |
| `signoff sim -j 3 ... stress --corner tt` with BENCH_WORKERS=1 and the planted fault `bank_drain_vdd`, on a copy of a06262d under /tmp with the patch applied and its netlists rebuilt | judged every 5 ns | 2.6355, 2.6137, 2.5699 V at -40, 27, 125 C, missed as it must be; cases ran 120 to 145 ns. The CI run of 703c1db left no figure of this fault, because its run ended before the fault's stress cases did | 314.2 / 319.5 / 340.9 s |

Over the nine conditions the `stress` cases now simulate 4705 ns against 4960 ns in the CI run, 5.1%
less, with every figure as the CI run's but ss, -40 C at 1.9052 V against 1.9054 V. The bench's CPU
follows the simulated time at equal load, but these runs shared the machine at a load near 6
and read 287 to 384 s a condition against the CI run's 307 to 405 s, some above and some below, so
these CPU figures do not measure the cut.
The tuning table, `vco_temp` and `amp_step` are unchanged: each later band, range point and step
carries the state of the simulated time before it, and the re-readings above show no span of theirs
that a figure leaves unread.
