# VCO benches on shorter runs (design review K3)

Schematic runs at tt of the `vco`, `stress`, `vco_temp` and `amp_step` benches, before and after the
cuts. "Before" is commit aff4d22 (full 96-point table, every run on 4 ps, start-ups judged every
20 ns from 100 ns, `stress` every 5 ns from 100 ns), run from an export of the commit under /tmp
with its netlists built. "After" is commit 29fc3f8 (54-point table, coarser step where no frequency
is read, start-ups and `stress` judged every 5 ns from 80 ns with the steady final span of note 915,
`stress` read at the crests). Every run was `signoff sim signoff/pll.toml BENCH --corner tt` with
BENCH_WORKERS=2, `-j 1` (`-j 2` for `amp_step`, one ngspice process a condition), so that at most
two ngspice processes of these runs ran at a time. Three other worktrees ran benches on the same
8 cores (load 4 to 6). CPU is the bench's own `cpu_s`, wall is the whole `signoff sim` command.

## Rows

Each row's figure at tt, the conditions in the order of the row's `at`. The CI column is the
README's figure from the CI run of 703c1db.

| Row | Limit | Before | After | CI of 703c1db | Status |
|---|---|---|---|---|---|
| `vco_fmin` | at most 4.90 GHz | 4.52679 | 4.52679 | 4.527 | met |
| `vco_fmax` | at least 5.10 GHz | 5.40225 | 5.40225 | 5.402 | met |
| `vco_overlap` | at least 10 MHz | 88.2320 | 88.2321 | 88.2 | met |
| `vco_ctap` | within 20 mV | -5.745 | -6.052 | -5.74 | met |
| `vco_table_ctap` | within 10 mV | 3.223 | 4.982 | 3.22 | met, moved (note 945) |
| `vco_startup`, `vco_startup_b0` | 1 | 1, 1 | 1, 1 | 1, 1 | met |
| `device_stress`, -40 / 27 / 125 C | at most 1.95 V | 1.9049 / 1.9079 / 1.9102 | 1.9053 / 1.9085 / 1.9105 | 1.905 / 1.908 / 1.910 | met |
| `vco_temp_fmin`, -40 / 125 C | at most 4.90 GHz | 4.5305 / 4.5260 | 4.5305 / 4.5260 | | met |
| `vco_temp_fmax`, -40 / 125 C | at least 5.10 GHz | 5.4067 / 5.4013 | 5.4067 / 5.4013 | | met |
| `vco_temp_startup`, -40 / 125 C | 1 | 1 / 1 | 1 / 1 | | met |
| `vco_temp_swing_min`, -40 / 125 C | at least 0.527 V | 0.59248 / 0.57227 | 0.59260 / 0.57216 | | met |
| `vco_temp_swing_max`, -40 / 125 C | at most 0.657 V | 0.60314 / 0.58319 | 0.60314 / 0.58317 | | met |
| `vco_temp_ctap`, -40 / 125 C | within 20 mV | -5.403 / -4.092 | -5.359 / -5.652 | | met, moved at 125 C (note 945) |
| `amp_step_overshoot`, -40 / 125 C | at most 20% | 0.562 / 0.586 | 0.757 / 0.629 | | met, moved at -40 C (note 945) |
| `amp_step_settling`, -40 / 125 C | at most 300 ns | 24.0 / 23.0 | 24.0 / 22.0 | | met |
| `amp_step_modulation`, -40 / 125 C | at most 1% | 0.134 / 0.157 | 0.147 / 0.159 | | met |
| `amp_step_held`, -40 / 125 C | 1 | 1 / 1 | 1 / 1 | | met |

The window ends of the table are run exactly as before, so the range rows read the same to the
printed digit. The `vco` bench now judges 54 points: every band at both window ends, bands 0 and 15
at all six controls, and the centre pair in bands 3 to 9, the bands that reach into 4.90 to 5.10 GHz
at tt. The lock bands' reach (the figures of the pending `vco_reach_ss`) reads 67.08 MHz up and
79.64 MHz down before and after.

## CPU and wall

| Bench | CPU before | CPU after | Wall before | Wall after | CI of f18ed6b, CPU at tt |
|---|---|---|---|---|---|
| `vco` | 626 s | 354 s | 5 min 34 s | 3 min 17 s | 1468 s |
| `stress`, -40 / 27 / 125 C | 150 / 146 / 178 s | 87 / 96 / 91 s | 4 min 13 s | 3 min 20 s | 403 / 405 / 351 s |
| `vco_temp`, -40 / 125 C | 86 / 102 s | 95 / 91 s | 2 min 35 s | 2 min 26 s | 220 / 222 s |
| `amp_step`, -40 / 125 C | 106 / 112 s | 59 / 59 s | 1 min 55 s | 1 min 2 s | 202 / 238 s |

The CI run shared its cores with every other bench, and its CPU reads 1.9 to 2.8 times the before
column, so only the before and after columns measure the cuts. `vco_temp` saves nothing at tt (186
against 188 s over both conditions). Its start-up state, its only run on the coarser step, ended at
190 and 185 ns against 180 and 200 ns. The `stress` cases ran 1825 ns in all against 1595 ns, 15 to 25 ns
longer each, because the steady final span holds later (note 915), and still took 42% less CPU on
the 8 ps step.

## Time-outs

A run of one corner and condition on one quiet core takes about its CPU in wall. From the after
column, with ss allowed 10% more than tt (`vco_temp` 60% more, as in the ss runs of `runs/vco.md`),
three times that wall gives these `minutes`, against the time-outs of `signoff/pll.toml` today:

| Bench | Longest run, one core | Three times | Today |
|---|---|---|---|
| `vco` | about 6.5 min | 20 | 90 |
| `stress` | about 2 min (2.2 min with the fault) | 7 | 30 |
| `vco_temp` | about 2.7 min | 8 | 45 |
| `amp_step` | about 1.1 min | 4 | 15 |

## Planted fault

`tests/faults/bank_drain_vdd.patch` applied to an export of 29fc3f8 under /tmp, `make netlists`,
then `signoff sim -j 1 signoff/pll.toml stress --corner tt` with BENCH_WORKERS=2: `vmax_v` reads
2.6352, 2.6133 and 2.5691 V at -40, 27 and 125 C against the limit of 1.95 V, so `device_stress` is
missed as it must be (2.6355, 2.6137 and 2.5699 V at a06262d, `runs/vco.md`). The worst device is
the band 3 bank switch `xvco.xbank.xm10`, drain to gate. CPU 108 / 97 / 120 s, wall 4 min 5 s.
