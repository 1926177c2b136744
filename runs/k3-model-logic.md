# Model and logic benches on the tank fit and the design values (K3)

The `model` bench now fits its VCO table with the tank model 1/(2 pi f)^2 = A(vctrl) + sum of
bit x D_bit through 20 measured points (all 16 bands at the window centre, bands 0 and 15 at 0.35 and
1.35 V), and takes the start-up time and the table's presets from one start-up from enable. Its cold
starts stop 160 reference cycles after `locked` at the reference's ends and LOCK_CYCLES + 10 after
`cal_done` at the nominal reference. The `logic` bench closes its loops around `model/design.spice`
and fits nothing. Neither reads a stored fit.

Both benches were run by `BENCH_WORKERS=2 signoff sim ... --corner tt` in this work tree under
`/usr/bin/time -v`, at a load of 4 to 6 on 8 cores from the other work trees' runs. The `model` bench
then ran at ss and at ff in the same way, one corner after the other, while the load fell to under
1. The figures before are from the CI run of 703c1db (`runs/ci.md`, run 12), which the README's
results table and run-time table quote.

## Rows

Figures are tt / ss / ff.

| Row | Limit | Before | After | Status |
|---|---|---|---|---|
| `lock_time` | at most 20 us | 13.030 / 13.043 / 12.873 | 12.964 / 12.873 / 12.873 | met |
| `phase_margin` | at least 45 deg | 52.59 / 48.01 / 52.93 | 52.60 / 47.86 / 52.93 | met |
| `bandwidth` (stretch) | 2 to 4.5 MHz | 2.571 / 2.884 / 2.571 | 2.568 / 2.909 / 2.569 | met |
| `logic_bench` (18 cases, 182 checks, tt only) | 0 | 0 | 0 | met |
| `logic_reset` (tt only) | 0 | 0 | 0 | met |

The calibration code is 16 / 16 / 15 before and after. The model's runs are deterministic, so a
moved figure is not noise. The lock time moved by -0.066 us at tt and -0.170 us at ss, the margin at
ss by -0.15 deg (2.86 deg above its limit) and the bandwidth at ss by +0.025 MHz. Between the runs
the VCO table changed from measured points to the tank model, and the start-up time now comes from
the fit's one start-up from enable. Both move the band search's path and the settling of vctrl, and
we have not run them apart. Every other figure moved by at most 0.01 deg or 0.003 MHz.

## Tank model

| Point | Measured (MHz) |
|---|---|
| Bands 0 to 15 at 0.85 V | 5314.453, 5256.381, 5199.394, 5145.234, 5091.024, 5040.037, 4989.653, 4941.536, 4893.012, 4847.284, 4802.147, 4759.022, 4715.553, 4674.715, 4634.142, 4595.266 |
| Band 0 at 0.35 / 1.35 V | 5210.273 / 5402.585 |
| Band 15 at 0.35 / 1.35 V | 4526.470 / 4652.102 |

The largest residual of the fit at its 20 points (`fit_tank_residual_mhz`) is 0.822 MHz at tt,
0.931 MHz at ss and 0.586 MHz at ff. The end bands measured 5138.364 / 5288.410 and 4396.996 /
4491.779 MHz at ss, 5309.858 / 5537.273 and 4678.511 / 4833.058 MHz at ff. The table was not read
against the `vco` bench's 96 points in these runs.

## Model bench figures at tt

| Figure | Nominal | -2% | +2% |
|---|---|---|---|
| Lock time (us) | 12.717 | 12.964 | 12.493 |
| Phase settled (us) | 11.731 | 12.010 | 11.608 |
| Band | 6 | 8 | 4 |
| vctrl at lock (V) | 0.9345 | 0.9143 | 0.9176 |
| Phase error (ps) | 0.87 | 0.40 | 0.88 |
| Run length (us) | 17.422 | 14.029 | 13.517 |
| Kvco (MHz/V) | 137.45 | 128.81 | 145.31 |
| Pump current (uA) | 399.0 | 399.3 | 399.2 |
| Phase margin (deg) | 52.86 | 53.09 | 52.60 |
| Phase margin without the lag (deg) | 59.01 | 59.09 | 58.87 |
| Bandwidth (MHz) | 2.450 | 2.321 | 2.568 |
| CPU (s) | 46.2 | 41.4 | 37.4 |

At ss the runs locked in bands 3, 5 and 2 at 0.6029, 0.6927 and 0.9091 V (lock 12.615, 12.873 and
12.455 us), with the worst margin 47.86 deg at the nominal point (56.78 deg without the lag), a step
overshoot of 25.85% against 26.39% (difference 6.79%), cal_code 16 and the start-up 177.3 ns. At ff
they locked in bands 9, 11 and 7 at 0.8734, 0.7648 and 0.9450 V (12.730, 12.873 and 12.455 us), with
the worst margin 52.93 deg at the nominal point (57.18 deg without the lag), an overshoot of 22.92%
against 25.16% (difference 7.22%), cal_code 15 with cal_fail 0 and the start-up 161.9 ns. At ff the
calibration's code 15 leaves a fitted I/Q error of 0.358 deg, where code 16 would leave -0.034 deg.
The CI run of 703c1db chose code 15 at ff too.

The phase step at the +2% point overshoots 22.12% in the model against 23.66% from the loop gain,
with a largest difference of 6.91% of the step (12.1 s). The nominal run calibrates to code 16 with
cal_fail 0, cal_done at 17.018 us, and an I/Q error of 0.015 deg. The fit's start-up time is 154.1 ns.

## CPU and wall

| Bench | Before (CI of 703c1db) | After |
|---|---|---|
| `model`, tt | fit 1229 s, model runs 309 s | fit 263.5 s (VCO table 104.6, start-up 52.2, lag 58.4, pump 22.2, own decks 26.0), model runs 137.2 s, `cpu_s` 404.0 s; 413.3 s user and system by `time`, 4 min 43 s of wall |
| `model`, ss | fit 1310 s, model runs 274 s | fit 326.9 s, model runs 145.9 s, `cpu_s` 476.4 s; 487.2 s by `time`, 5 min 34 s of wall |
| `model`, ff | fit 1190 s, model runs 243 s | fit 338.7 s, model runs 158.6 s, `cpu_s` 501.1 s; 514.1 s by `time`, 5 min 54 s of wall |
| `logic`, tt | 2291 s, of which the fit 1256 s | `cpu_s` 514.2 s, 4 min 29 s of wall; again with `cell = []`, 533.1 s and 4 min 36 s |

The first `logic` run printed 0 failures in 182 checks and 0 unknown outputs, but `signoff sim` gave
both rows no value, because the bench's entry still lists the leaf cells and the bench no longer
reads `$SIGNOFF_NETLIST` (note 925). The second run used a copy of `signoff/pll.toml` outside the
tree with `cell = []` on the `logic` entry and printed the same figures, with both rows met.
