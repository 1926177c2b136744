# Figures that moved when the VCO benches were cut

We cut the `vco`, `stress`, `vco_temp` and `amp_step` benches for the design review's K3 and ran them at tt
before and after (`runs/k3-vco-benches.md`). Every row is met either way, and most figures read the
same to the printed digit. The ones below moved towards their limits, none by more than a fifth of
its margin.

**`vco_table_ctap`, 3.22 to 4.98 mV.** The table now measures the centre pair only in bands 0, 15
and the lock bands, so a stepped run goes from band 0 straight to band 3, and from band 9 to band 14
before band 15. The centre tap has not caught up with such a jump when the next band is judged. Band
3 at the centre pair reads 4.40 and 4.45 mV from the start-up's centre tap against 2.67 and 2.54 mV
in the full table, and band 15 at the lower centre control 4.98 against 3.18 mV. The spans that the
table no longer measures read at most 2.82 mV in the full table, below its worst of 3.22 mV (band 15
at the window bottom), which is still measured. Band 14's spans at the inner controls, now a lead-in
after the jump, read up to 7.74 mV and are not judged, as none of its inner points are. If the
figure should follow the full table again, the plan can cut a run at every jump so that each group
of neighbouring bands starts from the presets. That costs a 40 ns lead dwell for each extra run.

At ss that was not a choice. The CI run of 24fa23a read `vco_table_ctap` 20.07 mV at ss against
10 mV (CI record run 18): in the lock bands' run at the centre pair the step from band 6 to 14 threw
the centre tap 31 mV off, and band 15 after it still read 20.07 and 12.59 mV at the two centre
controls. `stepped_runs` now cuts a run wherever a band is skipped, so bands 14 and 15 start from the
presets as in the full table. The same bench at ss then read 7.07 mV (7.37 in the CI run of
703c1db), with 52 points, in 503 s of CPU against 437 s.

**`vco_ctap` -5.74 to -6.05 mV and `vco_temp_ctap` at 125 C -4.09 to -5.65 mV.** Both are read at
the end of a start-up state that is now judged every 5 ns, so it ends at the first pause where the
rule holds (195 against 200 ns in `vco`, 185 against 200 ns in `vco_temp`). The `vco_temp` run is on
8 ps as well, and its centre tap reads 0.9997 against 1.0007 V with a target of 1.0054 against
1.0048 V. The rule lets the centre tap creep by up to 1 mV in 10 ns, so its end value depends on where the
run stops.

**`amp_step_overshoot` at -40 C, 0.56 to 0.76%, and `amp_step_modulation` 0.134 to 0.147%.** The
amplitude step deck now runs on 8 ps, about 23 points a cycle in band 0 at the window top. The
parabola through three samples then reads a crest up to 1e-4 of the swing low, depending on where
the samples fall (against 6e-6 on 4 ps), so the envelope carries a ripple of about 0.06 mV. The
step is 27 mV, and the ripple adds up to 0.2 points to the overshoot and a little to the
peak-to-peak. The settling time and the held flag are unchanged.

**`device_stress` 0.3 to 0.6 mV higher.** The stress cases run on 8 ps and each device's voltage is
read at its crest between samples, where the 4 ps record read the largest sample, up to 0.2% of the
swing below the crest.
