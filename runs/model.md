# Fitted behavioural model

Runs of the behavioural model on this machine (8 cores shared with other runs), one ngspice run at a
time. Runs 1 to 5 used a scratch fit typed from the first landing's tt figures (tuning from the
README, 400 uA pump, the planned filter, 150 ps reset pulse, 0.5 ns lock sample); it stood in for
the block fit until that existed and is not committed. From run 6 on the fit is the corner's own
(`benches/fit.py`, schematic). CPU is ngspice's user time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Oscillator alone, band 6, vctrl held at 0.85 V, en at 10 ns, start-up 100 ns, 10 ps steps | 5.021061 GHz against 5.0211 GHz in the table (-7.8 ppm); first feedback edge at 111.95 ns, none before | 2 s |
| 2 | Oscillator alone, the time of the last edge read from the states, 10, 40 and 100 ps steps, and 40 ps with reltol 1e-4, 1e-5, 1e-6 | The estimate swung 20, 80 and 143 ps within a cycle, growing with the step and falling only with reltol (0.36 ps at 1e-6); phase is no longer read from the states (notes, oscillator phase within a cycle) | 1 s each |
| 3 | Loop with the band fixed (6) and the clamp released at 1.5 us, 6 us, steps at most 10, 20 and 40 ps | Locked at 0.740 V, the table's lock point. Over the last 3 us: -0.36 ps static error and 0.29 ps peak to peak at 20 ps steps, -3.7 ps and 1.5 ps at 40 ps. With the steps halved towards each edge (notes, edge steps) -0.19 ps and 0.24 ps at 40 ps | 26, 16, 10, then 6 s |
| 4 | Closed deck with the logic (build/cosim/pll_ctrl.so of the same hour), cold start, 25 us, clamp 1 kOhm, trim slope -0.45 deg a code | STATUS.locked at 12.47 us in band 5 at 0.498 V; search counted with vctrl at 1.10 V; CAL searched down to code 0 twice and ended with cal_fail | 50 s |
| 5 | `model.bench` on the scratch fit with clamp 300 Ohm and trim slope +0.45 deg a code | lock_time 13.15 us (-2%), bands 6, 8 and 4 at 0.73 to 0.76 V, phase margin 60.66 deg, bandwidth 3.676 MHz (+2%), cal_code 9, cal_fail 0 | 170 s |
| 6 | `signoff sim signoff/pll.toml model --corner tt`, the corner's fit | lock_time 13.095 us (-2%), locked in bands 4, 6 and 2 at 0.378, 0.364 and 0.361 V, phase margin 60.79 deg, bandwidth 3.609 MHz (+2%); cal_code 16 with cal_fail 1. The search counted with vctrl pushed off the clamp level (notes, band search under the clamp), and CAL searched the wrong way for the fitted trim slope (-0.43 deg a code with a positive detector gain) | fit 416 s, model 137 s, 9.5 min wall |
| 7 | As run 6 at ss | Stopped in the fit: the oscillator's start-up run still moved more than 0.2 MHz in its last 20 ns, so no model run | fit only, 6.7 min wall |
| 8 | As run 6 at ff | lock_time 13.121 us (-2%), bands 8, 10 and 6 at 0.653, 0.557 and 0.712 V, phase margin 61.50 deg, bandwidth 2.918 MHz (-2%), cal_code 15, cal_fail 0 | fit 734 s, model 135 s, 14.7 min wall |
| 9 | As run 6 on a clone with `tests/faults/filter_c2_side.patch` | fit_c2 6.397 pF, phase margin 36.59 deg (fails the 45 deg row), bandwidth 2.536 MHz, lock_time 13.095 us | model 155 s, 10.4 min wall |
| 10 | `signoff sim signoff/pll.toml model --corner tt` with the pump that steers its switches to the idle branch under the clamp, the one-lag oscillator and the VCO work tree of 15:10 | Stopped in `vco.vco_table`: band 0 at 0.850 V moved 0.295 MHz between its early and late windows, so no model run | 698 s (11.7 min wall), almost all of it in the VCO table |
| 11 | Scratch: run 10's fit again (`/tmp`, not committed) with the VCO table read from run 10's own point files without the drift check (band 0 and 1 at 0.850 V moved 0.295 and 0.230 MHz, every other point under 0.2 MHz), then the model bench. Oscillator with one lag (fit_lag_fast 0.517, fit_lag_tau 29.7 ns) | lock_time 12.663 us (-2%), locked in bands 6, 8 and 4 at 0.918, 0.906 and 0.906 V (nominal, -2%, +2%), phase margin 61.84 deg, bandwidth 2.897 MHz (+2%), cal_code 16 with cal_fail 1 | fit 155 s without the table (own decks 25.7, pump and lock detector 12.0, lag 49.4, VCO start-up 68.0), model 140 s |
| 11b | Scratch: the nominal cold start of run 11 again with the control logic built from the work tree's `rtl/` (15:31), as it is and with the calibration's SETTLE_CYCLES at 16 in place of 8 | As it is: locked at 12.558 us, calibration searched 24, 20, 18, 17, then 16 and 17, chopped 8, 12, 14, 15, then 15 and 16, cal_fail 1 and code 16 at 15.43 us. With 16 cycles: the same codes, cal_fail 0 and code 16 at 16.86 us (notes, calibration decided before the averager settles) | about 50 s each |
| 12 | As 6 at ss, started before the two-lag oscillator landed | Stopped by hand in the VCO table, because the oscillator's include changed under it and its model runs would have failed on the new parameters | not recorded |
| 13 | As 10 at ss, with the two-lag oscillator, the lag check at twice the record and the VCO work tree of 15:37 (VCO table of 15:31) | The VCO table passed. Own fits: fit_lag_fast 0.174, fit_lag_short 0.493 with 22.0 ns, the rest with 156 ns (settled gain 138 MHz/V, band 3). Then stopped in `vco.vco_startup`: the frequency still moved more than 0.2 MHz in the last 20 ns of the start-up run, so no model run | 492 s (8.2 min wall) |
| 15 | Scratch at ss: run 13's fit again with the VCO table read from run 13's own point files (every point within 0.2 MHz) and the oscillator's start-up taken as 150 ns (run 13's start-up record settles within about 2 MHz from 140 ns and still drifts 0.45 MHz in its last 20 ns), then the model bench | lock_time 12.807 us (-2%), locked in bands 4, 5 and 2 at 1.012, 0.698 and 0.890 V (nominal, -2%, +2%), phase margin 58.86 deg, bandwidth 3.279 MHz (+2%), cal_code 16, cal_fail 0. Lag fit: 0.152 at once, 0.456 with 18.0 ns, the rest with 109 ns | fit 104 s without the VCO's parts (own decks 26.6, pump and lock detector 15.9, lag 61.8), model 145 s |
| 14 | As 13 at ff (`--out build/signoff/fit.model.ff`, since signoff keeps one run a folder) | Stopped in `vco.vco_table`: band 0 at 1.440 V moved -0.240 MHz between its early and late windows (bands 0 to 4 at 1.44 V moved 0.218 to 0.273 MHz) | 512 s (8.6 min wall) |
| 16 | Scratch at ff: run 14's fit again with the VCO table read from run 14's own point files (bands 0 to 4 at 1.44 V moved 0.218 to 0.273 MHz, the rest within 0.2 MHz), the VCO start-up run as it stands, then the model bench | lock_time 13.160 us (-2%), locked in bands 9, 12 and 7 at 0.872, 1.042 and 0.944 V (nominal, -2%, +2%), phase margin 59.51 deg, bandwidth 2.255 MHz (-2%), cal_code 15, cal_fail 0. Start-up 266 ns. Lag fit: 0.717 at once, 0.052 with 3.9 ns, the rest with 38 ns | fit 214 s without the VCO table (own decks 28.7, pump and lock detector 13.8, lag 62.3, VCO start-up 108.9), model 170 s |
| 17 | `signoff sim signoff/pll.toml model --corner tt`, the tree of 15:54 (pump held off under the clamp, two-lag oscillator, VCO table of 15:31 and start-up of 15:54) | lock_time 12.794 us (-2%), locked in bands 6, 8 and 4 at 0.922, 0.905 and 0.910 V (nominal, -2%, +2%), phase margin 61.87 deg, bandwidth 2.870 MHz (+2%), cal_code 16 with cal_fail 1 (notes, calibration decided before the averager settles). Lag: 0.469 at once, 0.295 with 23.5 ns, 0.236 with 118 ns | fit 582 s (own decks 64.0, pump and lock detector 11.3, VCO table 338.2, lag 58.5, VCO start-up 110.4), model 146 s, 12.4 min wall |
| 18 | As 17 at ss (`--out build/signoff/fit.model.ss`), VCO start-up of 15:54 | lock_time 12.729 us (-2%), locked in bands 4, 5 and 2 at 1.012, 0.698 and 0.889 V (nominal, -2%, +2%), phase margin 58.88 deg, bandwidth 3.278 MHz (+2%), cal_code 16 with cal_fail 1. Start-up 362 ns. Lag as run 13 (0.174, 0.493 with 22.0 ns, 0.333 with 156 ns) | fit 540 s (own decks 39.5, pump and lock detector 10.6, VCO table 312.5, lag 62.0, VCO start-up 115.4), model 157 s, 12.0 min wall |
| 19 | As 17 at ff (`--out build/signoff/fit.model.ff`), VCO table of 15:31 | Stopped in `vco.vco_table` as run 14: band 0 at 1.440 V moved -0.240 MHz between its early and late windows | 565 s (9.6 min wall) |
| 20 | As 19 with the VCO table of 16:20 (a third, longer rerun for drifting points) | lock_time 13.134 us (-2%), locked in bands 9, 12 and 7 at 0.872, 1.042 and 0.944 V (nominal, -2%, +2%), phase margin 59.51 deg, bandwidth 2.254 MHz (-2%), cal_code 15, cal_fail 0. Start-up 266 ns. Lag: 0.697 at once, 0.098 with 7.4 ns, 0.206 with 47 ns | fit 738 s (own decks 59.9, pump and lock detector 11.6, VCO table 494.3, lag 63.5, VCO start-up 108.2), model 147 s, 15.0 min wall |
| 21 | `signoff sim signoff/pll.toml model --corner ss`, commit b259a5d with the loop gain that takes the oscillator's lag and half a reference period of delay (committed as dd3fb73), filter C2 1.61 pF | lock_time 12.663 us (-2%), locked in bands 4, 5 and 2 at 1.028, 0.661 and 0.884 V (nominal, -2%, +2%), phase margin 42.61 deg at the nominal point (fails the 45 deg row; 50.79 deg without the lag), bandwidth 2.721 MHz. Lag: 0.208 at once, 0.589 with 4.8 ns, the rest with 47 ns. fit_c2 2.486 pF. Phase step at the nominal point: overshoot 27.21% in the model against 33.04% from the loop gain, largest difference 7.63% of the step (notes, phase margin with the tuning lag) | fit 512 s, model 137 s (step 11 s), 9.4 min wall |
| 22 | As 21 at tt | lock_time 12.663 us (-2%), bands 6, 8 and 4 at 0.912, 0.885 and 0.898 V, phase margin 47.89 deg at the +2% point (53.93 without the lag), bandwidth 2.492 MHz. Lag: 0.485 at once, 0.328 with 3.9 ns, the rest with 40 ns. fit_c2 2.294 pF. The phase step ran at the nominal reference from the +2% point, so its 28.68% against 28.48% and 14.19% difference are void (notes, phase step at a reference end) | fit 458 s, model 142 s (step 12 s), 10.0 min wall |
| 23 | As 21 at ff | lock_time 12.663 us (-2%), bands 9, 12 and 7 at 0.859, 1.021 and 0.928 V, phase margin 49.04 deg at the -2% point (52.96 without the lag), bandwidth 2.217 MHz. Lag: 0.690 at once, 0.157 with 2.8 ns, the rest with 34 ns. fit_c2 2.131 pF. Then stopped in the phase step: taken at the nominal reference from the -2% point, the response ended 6.4% of the step from zero | fit 718 s, cold starts 140 s, 6.8 min wall |
| 23b | Scratch: the phase steps of runs 21 to 23 again from their fits with the reference of the lock point (commit b3a46f2's `step_comparison`) | overshoot in the model against the loop gain: tt 24.95% against 28.49% (difference 6.97%), ss 27.20% against 33.04% (7.63%), ff 26.34% against 29.17% (6.25%). Loop gain with the lag alone: 25.83%, 29.32% and 27.22% | 11 s a corner |
| 24 | As 21 at ss, commit b3a46f2: filter C2 0.6 pF (17.1 um), wire estimates of 5 fF on vctrl and 10 fF on the zero node | lock_time 12.663 us, the same bands and points as run 21, phase margin 51.59 deg (60.40 without the lag), bandwidth 2.963 MHz, fit_c2 1.358 pF. Phase step: 16.79% against 22.25%, difference 8.43% | fit 508 s, model 144 s, 4.4 min wall |
| 25 | As 24 at tt | Stopped in the block fit: the filter model missed the loaded vctrl's sweep by 5.3% at 1 GHz against its 5% check (notes, filter fit on a smaller C2) | not printed, 2.6 min wall |
| 26 | As 21 at ss, commit e7056d2: filter C2 0.9 pF (21 um) with the wire estimates | lock_time 12.663 us (-2%), bands 4, 5 and 2 at 1.028, 0.661 and 0.883 V, phase margin 48.55 deg at the nominal point (57.13 without the lag), bandwidth 2.890 MHz, fit_c2 1.694 pF (filter fit within 3.1%). Phase step: 20.01% in the model against 25.64%, difference 8.19% | fit 539 s, model 143 s (step 11 s), 3.5 min wall |
| 27 | As 26 at tt | lock_time 12.663 us (-2%), bands 6, 8 and 4 at 0.911, 0.885 and 0.899 V, phase margin 52.68 deg at the +2% point (59.00 without the lag), bandwidth 2.601 MHz, fit_c2 1.586 pF (within 4.2%). Phase step: 19.47% in the model against 23.53%, difference 7.37% | fit 430 s, model 145 s (step 13 s), 3.6 min wall |
| 28 | As 26 at ff | lock_time 12.663 us (-2%), bands 9, 12 and 7 at 0.859, 1.021 and 0.928 V, phase margin 52.61 deg at the -2% point (56.67 without the lag), bandwidth 2.287 MHz, fit_c2 1.503 pF (within 4.3%). Phase step: 23.60% against 26.11%, difference 6.52%. cal_code 15, cal_fail 0 | fit 656 s, model 140 s (step 14 s), 4.9 min wall |
| 29 | As 27 on a copy of e7056d2 with `tests/faults/filter_c2_side.patch` (C2 42 um) | fit_c2 4.246 pF, phase margin 38.39 deg (fails the 45 deg row; 43.91 without the lag), bandwidth 2.220 MHz, lock_time 12.663 us with the same bands | fit 430 s, model 141 s, 3.6 min wall |
| 30 | `signoff sim signoff/pll.toml model --corner tt` on commit e21932c with the netlists left from before C2 was cut (C2 28.2 um, no wire estimates) | Void as a record of the design: fit_c2 2.294 pF, phase margin 47.87 deg, bandwidth 2.484 MHz; it shows the old filter's margin with the lag | fit 364.3 s |
| 31 | As 30 with the netlists rebuilt (`make all`) | lock_time 12.663 us (-2%), bands 6, 8 and 4, phase margin 52.65 deg at the +2% point (52.91 at the nominal point, 59.16 without the lag), bandwidth 2.593 MHz | fit 368.1 s (VCO table 192.3 s, start-up 66.1 s, lag 50.3 s, filter, monitor, I/Q and comparator 50.9 s, pump 8.5 s) against 430 s in run 27; bench about 512 s of CPU (ngspice and Python, `time`), 7.3 min of wall beside the logic bench |
| 32 | `signoff sim signoff/pll.toml model --corner tt` on d57305f (the repaired VCO tail and swing, and the matched pump with its fitted recovery, merged; `make all` first), beside run 15 of the logic bench, which read this run's fit from the shared store | lock_time 12.663 us (-2%; 12.551 nominal, 12.267 at +2%), bands 6, 8 and 4, phase margin 52.90 deg at the +2% point (58.94 without the lag there), bandwidth 2.613 MHz, cal_code 16 with cal_fail 0; fit_cp_lag 6 ns, fit_cp_share 116 fF, idle offset 18.1, 2.1 and -14.3 mV at the window's three points | fit 465.3 s (fit_shared = 0), model 160.1 s |

The pump's idle-node offset (fit_idle_*) is fitted but not used: its charge a pulse needs the
current sources' drain capacitance, which the fit does not measure.
| 33 | `signoff sim signoff/pll.toml model --corner tt` on bb637de (no fit store: the bench measures its own fit), at nice 5 with `BENCH_WORKERS=3` beside a `settle` run and other benches (load 6 to 9 on 8 cores) | lock_time 12.663 us (-2%; 12.551 nominal, 12.267 at +2%), bands 6, 8 and 4, phase margin 52.90 deg at the +2% point (58.94 without the lag), bandwidth 2.613 MHz, step overshoot 22.02% against 23.28% from the loop gain, cal_code 16 with cal_fail 0: every figure as in run 32 | fit 932.7 s (VCO table 397.4, start-up 179.2, lag 143.9, own decks 155.9, pump 55.9) against 465.3 s in run 32 on a quieter machine; model 252.3 s |
