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
| 2 | as run 1 with a 7 by 7 um MIM (about 0.1 pF) from `en` to `vss` inside `div2_iq` and `iq_detector` | `vmax_v` 1.9054 / 1.9086 / 1.9123 V at tt, 1.9061 / 1.9070 / 1.9087 V at ss, 1.9033 / 1.9125 / 1.9095 V at ff, met; worst the band 3 bank switch, at ff and 27 C `div2_iq`'s `xm7`; the detector's enable devices 1.896 to 1.897 V, `div2_iq`'s enable inverter under 1.90 V. `path_vmax_v` unchanged, 2.4335 to 2.5308 V | 1977 s |
| 3 | as run 2 with the same MIM on `en` inside `bias` as well (not kept) | `path_vmax_v` 2.3983 to 2.4889 V, still the bias cell's `xm7`: the kick comes from the cell's own inverter output `en_b`, whose edge stays fast | 1945 s |
| 4 | path case of run 2 alone, ff and 27 C and ss and -40 C, the detector's gate-bias resistors shortened from 40 to 10 and 4 um (scratch, not kept) | the coupled XOR gates still fall to -0.36 V at ff (2.253 V on `xm35`) because `bias_upper` is pulled down with them; 1.988 V at ss | not recorded |
