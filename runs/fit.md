# Block fit runs

Runs of the fit's own decks (`benches/fit_*.sp`) through `benches/fit.py`, schematics with junction
areas and wire estimates, with the corner's header and netlist as `signoff sim` writes them. CPU is
ngspice's, from the fit's `fit_cpu_s` or the run's own count.

## Scratch runs of the fit's own decks, 2026-12-22

Header and netlist copied from a `signoff sim signoff/pll.toml model` run folder of each corner,
decks run by `fit.measure_filter`, `measure_monitor`, `measure_iq` and `measure_comparator` in
/tmp folders. I/Q run with the design swing of 0.66 V differential peak at the taps.

| Figure | tt | ss | ff |
|---|---|---|---|
| fit_r (Ohm) | 9995 | 11922 | 8382 |
| fit_c1 (pF) | 24.19 | 27.14 | 21.39 |
| fit_c2 (pF) | 1.611 | 1.808 | 1.424 |
| fit_vc_low (V) | 0.3469 | 0.3504 | 0.3604 |
| fit_vc_high (V) | 1.3510 | 1.2830 | 1.4190 |
| fit_iq_mid (deg) | 0.010 | 0.008 | -0.043 |
| fit_trim_slope (deg a code) | -0.428 | -0.412 | -0.387 |
| fit_det_gain (mV/deg) | 2.886 | 2.753 | 3.049 |
| fit_det_offset (uV) | 37 | -4 | 21 |
| fit_cmp_offset (uV) | -9.6 | -23.9 | 0.9 |
| CPU: filter, monitor, I/Q, comparator (s) | 0.3, 3.3, 15.3, 15.5 | 0.4, 3.2, 13.1, 8.2 | 0.3, 3.0, 14.0, 9.8 |

The I/Q run at 2 ps and 4 ps steps gave the same errors within 0.002 deg (tt), so it runs at 4 ps.
The same run with the swing at 0.46 and 0.96 to 1.0 V moved the trim slope by up to 10% (notes,
trim step and tap swing). The first full fit at tt stopped in the lock detector's run, which was
still being written, and the VCO table alone took 265 s of CPU before it refused a point that moved
0.249 MHz (band 0 at 1.35 V); both functions were work in progress at the time.
