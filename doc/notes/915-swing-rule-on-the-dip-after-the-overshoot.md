# The swing rule can hold on the dip after the first overshoot

The start-up cases of `vco` and `vco_temp`, the settled state from enable and every `stress` case end
once `swing_start` holds. It compares the mean of the 1 ns swing blocks over the last 20 ns with the
mean over the 20 ns before (within 2.5%) and asks that the swing has stayed within 10% of the final
mean for the last 40 ns. A tank that starts fast overshoots its swing, dips and then creeps up with
the amplitude loop. The window before the final span can then hold both the overshoot and the dip,
so its mean matches the final span's while the swing is still rising.

We found it by reading the records of the CI run of 703c1db again on finer judging grids (no new
simulation). The `vco` bench's band 15 case at ss (0.35 V, Q 10) overshoots to 0.483 V at 90 ns,
dips to 0.446 V at 105 ns and then rises by about 0.9 mV a nanosecond. On a 10 ns grid the rule
holds at 130 ns with a final swing of 0.458 V and 85 ns to the swing. On the bench's 20 ns grid it
fails at 120 to 180 ns and holds at 200 ns with 0.506 V and 117 ns, still rising by 0.2 mV a
nanosecond. The same happens to a `stress` case at ss, 125 C on a 2 ns grid, which stops at 102 ns
against 180 ns (the stress figure is the same there, because the worst voltage comes before).

The 20 ns grid is not safe from it either. In the same CI run the `stress` case of band 15 at 1.44 V,
ss, 125 C held at 100 ns with its swing at 0.493 V and rising, where the case of the same band at
0.35 V went on to 180 ns and 0.567 V. The worst voltage of that case (1.9089 V, the condition's
figure) was read on that short record, so it can be low by the rest of the swing's rise. It is still
39 mV under the limit of 1.95 V.

Every 0/1 figure is the same either way, but the start-up swing and time depend on where the pauses
fall, and a 5 ns grid alone does not rule the dip out.

The fix is in the rule. `swing_judge` and the start-up state of `vco` and `vco_temp` now also ask
that the two 10 ns halves of the final span agree within a quarter of the creep limit (0.625% of the
final swing), so a swing that still rises after its dip keeps the run going. With that, the
start-up cases and every `stress` case are judged every 5 ns from 80 ns, the earliest time the rule
can hold after the 40 ns kicks. The settled state from enable that gives the fit and the loop their
presets keeps the rule as it was. At tt the `stress` cases now run 145 to 170 ns, 15 to 25 ns longer
than on the 5 ns grid without the steady halves (`runs/k3-vco-benches.md`).
