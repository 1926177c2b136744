# Settle and loop benches on their own stopping rules (design review K3)

Runs of `BENCH_WORKERS=2 signoff sim signoff/pll.toml BENCH --corner tt` on branch `loopsettle`,
schematic, on this machine with three other sessions' benches beside them (load 4 to 5 on 8 cores).
The commits under test are b6bd866 (the settling run pauses first at 50 cycles, then by two cycles,
skipping counts whose lock window still holds two edges more than 20 ps apart), 304de51 (the lock-band
fit measures the band centres around the band nearest 5.0 GHz until both its neighbours are in) and
b711a58 (both benches print a whole-bench `cpu_s` last). The earlier figures are those of the CI run
of f18ed6b (CI record run 17 in `runs/ci.md`) and, for the settling run's own figures, loop run 58 on
3b07409, which had the same first pause at 96 cycles.

## Settle bench at tt

Every row keeps its figure. The lock rule (20 ps peak to peak, 10 ppm, vctrl in the window, over the
last 50 cycles) is the one the run stops on and the one `settled` is judged by, so the settling run
now ends at the first two-cycle count that reads locked.

| Row | Figure | Limit | Before (f18ed6b) | After | Status |
|---|---|---|---|---|---|
| `lock_settle` | `settle.settled` | at least 1 | 1 | 1 | met |
| `lock_count` | `settle.count_error` | at most 0 | 0 | 0 | met |
| `lock_sign` | `settle.sign_ok` | at least 1 | 1 | 1 | met |
| `settle_pre_step_drift` | `settle.pre_step_drift_ps` | within 0.1 ps | 0.000 (twin, -0.146 without) | 0.000 (twin, -0.146 without) | met |
| `settle_phase_agreement` | `settle.phase_agreement_pct` | at most 10% | 2.97 | 2.92 | met |
| `model_agreement` | `settle.model_error_pct` | at most 20% | 27.68 | 27.71 | unmet, pending as before |

The settling run's own figures:

| Figure | Before (loop run 58) | After |
|---|---|---|
| Cycles run (`settle_cycles`) | 128 | 124 |
| Peak to peak over the last 50 cycles | 1.909 ps | 2.860 ps |
| Frequency error over the last 50 cycles | -5.965 ppm | -8.938 ppm |
| Pauses | 3 (96, 112, 128) | 17 (50, then every two cycles) |

At tt the phase error is within 10 ps of its final -6.26 ps 371 ns after the first edge (about 58
cycles), but the frequency error of the 50-cycle window stays above 10 ppm until about 124 cycles,
because the error still creeps from -10 to -6 ps over that span. The run therefore saves only four
cycles at tt, not the 60 or so that the settling time alone suggests, and the frequency error ends
nearer its limit than before (-8.94 against 10 ppm), as any run stopped on its own rule does. ss
was not rerun here. Its settling run read settled at 224 cycles in loop run 25 and at 256 in the CI
run of 703c1db, both on pauses of 16 cycles.

Other figures of the run: lock band 6, fitted lock point 0.9258 V at 138.0 MHz/V, local slope
125.5 MHz/V, chain passes +8.5, +36.8 and -0.0 ppm, vctrl 0.9236 V, static offset -5.72 ps, ten
cycles 93.23 ps at the step and 28.34 ps ten cycles on, vctrl up 56.06 mV at most, model 44.83 mV.
The lock-band fit measured bands 3 to 7 (5.146, 5.091, 5.040, 4.990 and 4.942 GHz at 0.85 V) and
stopped there, since band 6 is the nearest and both its neighbours were in.

## CPU and wall

| Part | CI of f18ed6b (load about 8 and above) | This run |
|---|---|---|
| Fit | 524 s (`loop` job) | 166.3 s (pump 22.6, VCO 90.5, lag 52.4) |
| Chain passes | 413, 331 and 326 s (`loop` job) | 160.4, 93.6 and 132.8 s |
| Settling run | not printed | 176.4 s |
| Ten cycles | not printed | 264.1 s |
| Twin | not printed | 304.9 s |
| All ngspice runs (`runs_cpu_s`) | not printed | 1145.0 s |
| Bench (`cpu_s`) | 3792 s | 1428.8 s |
| Wall | not printed | 17 min 22 s (`/usr/bin/time`: 1423 s user, 8 s system) |

The two columns were taken at different loads, and CPU seconds on this machine grow with load, so
only part of the difference comes from the changes. The fit's saving is mostly the 11 band centres
that it no longer measures. The run exited 1 because `model_agreement` is missed, which
`signoff/pending` already lists.

With `BENCH_WORKERS=2` the fit keeps to two processes, but each part of the bench (settling run,
both model pairs, static offset, twin) forks on its own, so up to four ngspice runs of the bench can
run at once while the chain passes go.

## Loop bench at tt

Started at 02:26 UTC after the settle run, ended at 03:09. Its locked run is unchanged, so every row
reads as before within a few hundredths.

| Row | Figure | Limit | Before (f18ed6b) | After | Status |
|---|---|---|---|---|---|
| `lock_tt` | `loop.locked` | at least 1 | 1 (129 cycles after the step) | 1 (129 cycles after the step) | met |
| `power` | `loop.power_mw` | at most 36 mW | 26.445 | 26.445 | met |
| `loop_phase_agreement` | `loop.phase_agreement_pct` | at most 10% | 8.95 | 8.89 | met |
| `model_agreement_tt` | `loop.model_error_pct` | at most 20% | 27.16 | 27.19 | unmet, pending as before |
| `loop_pre_step_drift` | `loop.pre_step_drift_ps` | within 0.1 ps | -0.146 | -0.146 | unmet, pending as before |

At 129 cycles the loop read 2.855 ps peak to peak and -8.923 ppm, settled within 10 ps 320 ns after
the step at -10.07 ps, vctrl 0.9249 V.

| Part | CI of f18ed6b (load about 8 and above) | This run |
|---|---|---|
| Fit | 524 s | 177.8 s (pump 22.7, VCO 96.3, lag 57.7) |
| Chain passes | 413, 331 and 326 s | 185.5, 103.3 and 139.5 s |
| Locked run | about 4800 s | 1840.3 s (first pause at 85 cycles, then every four to 129) |
| All ngspice runs (`runs_cpu_s`) | not printed | 2280.1 s |
| Bench (`cpu_s`) | 6453 s | 2600.5 s |
| Wall | about 105 minutes | 42 min 25 s (`/usr/bin/time`: 2594 s user, 13 s system) |

The fit and the chain passes read as in the settle bench (lock band 6, 0.9258 V, 138.0 MHz/V, local
slope 125.5 MHz/V, passes +8.5, +36.8 and -0.0 ppm, vctrl 0.9236 V, static offset -5.72 ps). The
locked run's 1840 s against about 4800 s in CI is the load, not a change: the run and its stopping
rule are as they were. The bench is still over its 2,300 s at this load, and only the chain passes'
item of K3 is left to bring it down.
