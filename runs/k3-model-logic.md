# Model and logic benches on the tank fit and the design values (K3)

The `model` bench now fits its VCO table with the tank model 1/(2 pi f)^2 = A(vctrl) + sum of
bit x D_bit through 20 measured points (all 16 bands at the window centre, bands 0 and 15 at 0.35 and
1.35 V), and takes the start-up time and the table's presets from one start-up from enable. Its cold
starts stop 160 reference cycles after `locked` at the reference's ends and LOCK_CYCLES + 10 after
`cal_done` at the nominal reference. The `logic` bench closes its loops around `model/design.spice`
and fits nothing. Neither reads a stored fit.

Both benches were run by `BENCH_WORKERS=2 signoff sim ... --corner tt` in this work tree under
`/usr/bin/time -v`, at a load of 4 to 6 on 8 cores from the other work trees' runs. The figures
before are from the CI run of 703c1db (`runs/ci.md`, run 12), which the README's results table and
run-time table quote.

## Rows

| Row | Limit | Before, tt | After, tt | Status |
|---|---|---|---|---|
| `lock_time` | at most 20 us | 13.030 | 12.964 | met |
| `phase_margin` | at least 45 deg | 52.59 | 52.60 | met |
| `bandwidth` (stretch) | 2 to 4.5 MHz | 2.571 | 2.568 | met |
| `logic_bench` (18 cases, 182 checks) | 0 | 0 | 0 | met |
| `logic_reset` | 0 | 0 | 0 | met |

The calibration code is 16 before and after. The model's runs are deterministic, so the lock time's
move of -0.066 us (0.5%) is not noise. Between the two runs the VCO table changed from measured
points to the tank model and the start-up time comes from a different start-up run. Both move the
band search's path and the settling of vctrl, and we have not run them apart. The margin and the
bandwidth moved by 0.01 deg and 0.003 MHz.

## Tank model

| Point | Measured (MHz) |
|---|---|
| Bands 0 to 15 at 0.85 V | 5314.453, 5256.381, 5199.394, 5145.234, 5091.024, 5040.037, 4989.653, 4941.536, 4893.012, 4847.284, 4802.147, 4759.022, 4715.553, 4674.715, 4634.142, 4595.266 |
| Band 0 at 0.35 / 1.35 V | 5210.273 / 5402.585 |
| Band 15 at 0.35 / 1.35 V | 4526.470 / 4652.102 |

The largest residual of the fit at these points is 0.822 MHz at tt (`fit_tank_residual_mhz`). The
table was not read against the `vco` bench's 96 points in these runs.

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

The phase step at the +2% point overshoots 22.12% in the model against 23.66% from the loop gain,
with a largest difference of 6.91% of the step (12.1 s). The nominal run calibrates to code 16 with
cal_fail 0, cal_done at 17.018 us, and an I/Q error of 0.015 deg. The fit's start-up time is 154.1 ns.

## CPU and wall

| Bench | Before (CI of 703c1db, tt) | After, tt |
|---|---|---|
| `model` | fit 1229 s, model runs 309 s | fit 263.5 s (VCO table 104.6, start-up 52.2, lag 58.4, pump 22.2, own decks 26.0), model runs 137.2 s, `cpu_s` 404.0 s; 413.3 s user and system by `time`, 4 min 43 s of wall |
| `logic` | 2291 s, of which the fit 1256 s | `cpu_s` 514.2 s, 4 min 29 s of wall; again with `cell = []`, 533.1 s and 4 min 36 s |

The first `logic` run printed 0 failures in 182 checks and 0 unknown outputs, but `signoff sim` gave
both rows no value, because the bench's entry still lists the leaf cells and the bench no longer
reads `$SIGNOFF_NETLIST` (note 925). The second run used a copy of `signoff/pll.toml` outside the
tree with `cell = []` on the `logic` entry and printed the same figures, with both rows met.
