# Pump and lock detector CPU (design review K3)

Two cuts were tried on the `pump` and `lockdet` benches: the pump's start-up deck stopped where BIAS
ends, and the lock detector's eight phase_ok cases with the swing in one run with the feedback
offset stepped. Neither is kept. The stepped run costs more CPU once each case keeps its settling
(note 935), and the shorter start-up deck saves under a second a condition while it shortens the
hold that `clamp_start` is judged over. The branch's benches are those of main (aff4d22), and its
runs below give every figure of main's records to the last printed digit.

Every run is `signoff sim signoff/pll.toml BENCH --corner tt -j 2` with `BENCH_WORKERS=2`, each with
its own `--out`, on 8 cores shared with other benches at a load of 4.4 to 5.7. CPU is the bench's
`cpu_s` a condition. Wall and CPU in all are from `/usr/bin/time` around `signoff sim` (user and
system). Scratch runs used a condition's run folder and its `.spiceinit`, under `build/scratch/`.

## Runs

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| K3-P1 | `pump_start.sp` stopped at 1.55 us (BIAS ends 1.5 us after the enable), the rest as main | every figure equal to K3-P2's | 31.8 to 34.8 s a condition, 203.2 s in all, wall 1:43 |
| K3-P2 | The pump bench of main (aff4d22), as on this branch | the worst figure of each row as main's record (pump run 44 and the CI run of 703c1db): every row met but `pump_idle_offset` (17.6 to 19.56 mV, pending) | 31.3 to 45.5 s a condition, 238.5 s in all, wall 2:00 |
| K3-P3 | Scratch: `pump_start.sp` at 1.55 and at 3 us, tt, -40 C, 1.71 V, twice side by side | 1.04 and 1.85 s against 1.83 and 2.23 s of user CPU. vctrl stays within 1.76 mV of the clamp level from 1.2 us to the end of either run | about 0.8 s a condition saved |
| K3-L1 | The eight cases and the swing in one run of 400.8 ns, seven periods a case with five rising reference edges at its offset before the judged cycles | every case right, static offsets, sample margin and reset pulse as K3-L2. `phase_ok_margin_ns` 3.0049 to 3.0549 (3.0052 to 3.055 in K3-L2), `phase_ok_changes` 5 or 6 (7 to 9), `phase_ok_delay_ns` 0.2134 to 0.2616 (0.2069 to 0.2499) | 103.3 to 135.2 s a condition, 688.1 s in all, wall 5:48 |
| K3-L2 | The lock detector bench of main (aff4d22), as on this branch | every figure of run 32's tt rows (`runs/pump.md`) to the last printed digit | 95.2 to 129.0 s a condition, 681.9 s in all, wall 5:46 |
| K3-L3 | Scratch: the decks of K3-L1 and K3-L2 alone, tt, 27 C, 1.89 V, side by side | 20048 time points in the stepped run, 9 x 2128 in the nine runs | 99.0 s stepped, 75.4 s nine runs (user) |

## Rows at tt

Worst figure of each row over the six tt conditions. "Before" is main's record (lock detector run
32 and pump run 44, both equal to the CI run of 703c1db), "after" is this branch (K3-P2 and K3-L2).

| Row | Limit | Before | After | K3-L1 or K3-P1, not kept |
|---|---|---|---|---|
| `pump_mismatch` | at most 10% | 0.668 | 0.668 | 0.668 |
| `pump_recovery` | at most 19.2 ns | 9.1 | 9.1 | 9.1 |
| `clamp_start` | at most 1.2 us | 0.629 | 0.629 | 0.629 |
| `pump_release_excursion` | at most 10 mV | 5.93 | 5.93 | 5.93 |
| `pump_idle_offset` (pending) | at most 10 mV | 19.56 | 19.56 | 19.56 |
| `lockdet_lock`, `_lock_early`, `_lock_late` | 1 | 1 | 1 | 1 |
| `lockdet_early`, `_early2`, `_late`, `_late2`, `_no_fb` | 0 | 0 | 0 | 0 |
| `lockdet_margin` | at least 100 ps | 310.3 | 310.3 | 310.3 |
| `static_phase_offset` | within 20 ps | -15.38 | -15.38 | -15.38 |
| `static_phase_offset_top` | within 20 ps | 6.96 | 6.96 | 6.96 |
| `static_phase_offset_low` (pending) | within 20 ps | -26.69 | -26.69 | -26.69 |
| `lockdet_phase_ok_margin` | at least 2 ns | 3.0052 | 3.0052 | 3.0049 |

## CPU a condition at tt, s

| Temp, C | vdd, V | `pump` run 44 | K3-P1 | K3-P2 | `lockdet` run 32 | K3-L1 | K3-L2 |
|---|---|---|---|---|---|---|---|
| -40 | 1.71 | 83.6 | 34.8 | 45.5 | 256.0 | 107.6 | 118.8 |
| -40 | 1.89 | 80.8 | 33.5 | 44.2 | 256.1 | 106.9 | 113.8 |
| 27 | 1.71 | 88.5 | 33.7 | 41.8 | 245.3 | 105.6 | 129.0 |
| 27 | 1.89 | 70.4 | 33.9 | 39.2 | 245.1 | 103.3 | 120.6 |
| 125 | 1.71 | 73.6 | 31.8 | 33.0 | 240.3 | 135.2 | 95.2 |
| 125 | 1.89 | 71.6 | 32.3 | 31.3 | 251.0 | 125.7 | 100.5 |

The same code took less than half the CPU of runs 32 and 44, which ran at a load of 4.7 to 6.8 on
the same kind of machine, so the load moves these figures by more than either cut. K3-P1 and K3-P2
ran one after the other, as did K3-L1 and K3-L2. K3-P3 and K3-L3 compare the changed decks side by
side at one condition.
