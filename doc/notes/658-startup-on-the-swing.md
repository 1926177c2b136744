# Start-up cases judged on the tank swing

The start-up cases of the `vco` and `vco_temp` benches were judged on the settled frequency, from enable with the bias cell, in a 450 ns run that was repeated at 900 ns when the last two 20 ns windows disagreed by more than 0.05 MHz (note 657). The creep after the tank starts comes from the common-mode and amplitude loops and says nothing about whether the tank starts, but those long runs took most of the CPU of both benches. `vco_temp` took 2068 s at ss for its two temperature runs, and CI did not fit in its 45 minutes.

The cases now run 400 ns once and look only at the swing across the taps. We take the largest differential swing in each 1 ns block, call the mean over the last 20 ns the final swing, and report the time from the enable edge to the first block after which every block stays within 10% of it. A case reads `startup_ok = 0` when the final swing is under 0.1 V, when it still moves by more than 2.5% between the last two 20 ns windows, or when it gets within 10% later than 40 ns before the end of the run. The fit's own start-up (`vco_startup`), which sets how long the logic waits in BIAS, keeps the settled-frequency test.

`vco_temp` now reads its range as tuning points, in the same way as the tuning table. Band 15 at the window bottom is run after band 14 at the same control, and band 0 at the window top after band 1. The first point of each pair starts from rough presets for 40 ns, and both points follow the table's 0.2 MHz drift rule and reruns. The first version ran band 15 alone from rough presets, and at ss and 125 C ngspice aborted with a time step too small near the end of that 40 ns run, in the divider's `xm20`. Starting from the settled neighbour, as every point of the table does, ran cleanly at both temperatures.

The same abort then stopped the tuning table at tt when it first ran in four chains, in the last step of band 12 at 0.35 V, the first point of the chain of bands 12 to 15 (this time with trouble at the bias cell's `en_b`). Every chain now starts from rough presets, so there are four such first points instead of one. A point run that aborts is now thrown away and repeated on a time grid shifted by 0.1 ns. With that the table ran through, and band 7 read 4864.92, 4949.40 and 5021.84 MHz at the window bottom, centre and top, as in the serial run.

The repeat does not cure the abort reliably. At ff and 125 C the first point of `vco_temp`'s fmax pair (band 1 at 1.44 V, 40 ns from rough presets) aborted in its last step at 40 ns, at 40.1 ns and, in a scratch run, at 48 ns, and ran through at 44 ns. Each time the last step was 5e-24 s. A second repeat on a grid shifted by 4 ns was added, and the bench still fails if every repeat aborts. The cause in ngspice's last step is not understood yet, and until it is, every fresh 40 ns point is a risk for CI.

| Run (schematic) | Outcome | CPU |
|---|---|---|
| `vco_temp` at ss, -40 and 125 C, frequency from enable (before) | fmin 4.3943 and 4.3979 GHz, fmax 5.2836 and 5.2866 GHz, started in 551 and 462 ns | 2068 s |
| `vco_temp` at ss, band 15 alone from rough presets | -40 C met, 125 C aborted in the first point | 157 s |
| `vco_temp` at ss, tuning points from the neighbouring band | fmin 4.3992 and 4.3986 GHz, fmax 5.2902 and 5.2911 GHz, swing within 10% at 212 and 89 ns | 333 s |
| `vco` at tt, before | band 15 at 0.35 V settled in 478 ns, band 0 at 1.35 V in 349 ns | 926 s |
| `vco` at tt, swing judgement | both start, swing within 10% at 65 and 64 ns (0.611 and 0.631 V) | 691 s |

The tuning points read up to 6.6 MHz above the frequencies settled from enable. The rows have hundreds of MHz of margin, but the difference is larger than the 0.2 MHz drift rule suggests, because a 16 to 48 ns point cannot see the 100 ns creep of note 657.
