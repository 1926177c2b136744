# Stress runs with the enables driven one by one

Schematic runs of the `stress` bench at 1.89 V, -40, 27 and 125 C at tt, ss and ff. Each enable port
(`en_bias`, `en_vco`, `en_div`) comes from its own pair of kit `sky130_fd_sc_hd__inv_1`, whose first
input rises in 100 ps. The four tank cases hold `div2_iq` with 40 fF a side, as before; the path case
has the whole I/Q path and feedback divider in band 0 at the window top, with `en_det` rising at 20 ns
and falling at 50 ns, for 60 ns. `vmax_v` judges the VCO, `div2_iq` and the detector's enable devices
(`xm24` to `xm27`), `path_vmax_v` every other device of the path case. CPU is the bench's `cpu_s`.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | `signoff sim ... stress -j 8`, circuits before the enable capacitors | `vmax_v` 2.0532 / 2.0476 / 2.0382 V at tt, 2.0794 / 2.0527 / 2.0429 V at ss, 2.0323 / 2.0244 / 2.0109 V at ff (-40 / 27 / 125 C), missed at all nine; worst the detector's `xm24` or `xm25` across `en_b`, and `div2_iq`'s `xm3` up to 2.049 V. `path_vmax_v` 2.4335 to 2.5308 V, worst the bias cell's `xm7` (`su` kicked to -0.6 V at the enable edge) | 1941 s |
