# Logic runs

Runs of `pll_ctrl` in Icarus, Verilator and through d_cosim around the behavioural model. CPU is
ngspice's, summed over the cases by the driver, unless stated.

## Scratch runs on a stand-in fit, 2026-12-22

The fit stopped in the VCO table at this time, so these runs used a stand-in `fit.spice` in a
scratch folder: the tt figures of the fit runs record (run 1) for the filter, window flags, pump,
clamp, lock detector, I/Q and comparator, `fit_vco_startup` 167.6 ns, and a typed VCO table with
band 0 at 5.44 GHz at the window centre, 60 MHz a band, 72 MHz down to 0.35 V and 66 MHz up to
1.35 V. The target 5.0 GHz lies between band 7 (5.02 GHz) and band 8 (4.96 GHz). A small driver
ran the cases of `benches/logic.py` directly, with the same checks as the bench. Figures are from
the model, not from transistors.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Work tree of 14:40, old pump model (pump driving `vctrl` under the clamp), `fit_rclamp` 2201 Ohm, 16 cases | 14 failures in 136 checks. The search kept band 6 (nominal), 4 (+2%) and 8 (-2%) against 7, 5 and 9, with vctrl 0.3 to 0.5 V off the clamp level during the counts. The cold starts locked at 0.30 V, below `vc_low`, lost lock 13 ns later and relocked into the same band (notes, lock outside the window). The relock cases kept band 6 and never returned to RUN | 414 s |
| 2 | As 1 with `fit_rclamp` 50 Ohm, cold starts, `bias_startup` and relocks | Every search kept the nearest band. Three bench failures: `acquire_band_held` and `search_band` read the band before the output register had taken the search's last decision | 198 s |
| 3 | As 1 with lock held off while a window flag is high | Cold start at the nominal reference locked at 16.5 us (band 7 after the timeout's step, 0.72 V). The cold starts could not be judged, because CAL ran past the 17 us run length (the bench then stopped a case at the first check that could not run, dropping the checks made before it; it now counts them). The search failures of run 1 remain, and the relocks reached ACQUIRE but not RUN | 365 s |
| 4 | As 2 with the work tree's model of 15:05, cases 23 and 28 us long | Stopped: the fitted oscillator's new lag parameters were in the work tree's model and not in the stand-in, so every ngspice run failed (15 case failures). Later runs used a private copy of the tree | 40 s |
| 5 | Committed pump model (both sources steered to the idle branch under the clamp), `fit_lag_fast` 1, 16 cases | 1 failure in 149 checks: `cold_slow.search_band` read the band one output cycle early (bench fixed; the search had kept band 9) | 418 s |
| 6 | Tree at commit 505a7c6 (pump steered under the clamp, lagged tuning share), stand-in with `fit_lag_fast` 0.5 and `fit_lag_tau` 30 ns, 16 cases | 0 failures in 149 checks | 439 s |
| 7 | As 6, the two timeout cases of d24b4c5 | 0 failures in 12 checks. Band 9 forced: `vc_high` at the timeout, one step to band 8, lock. Band 5 forced: `vc_low` at the timeout, one step to band 6, which the table cannot bring down to 5.0 GHz above `vc_low`, so `lol` at the second timeout and no lock | 43 s |
| 8 | As 5 on a copy with `tests/faults/cal_chop_sense.patch` applied and `make cosim` rebuilt | 6 failures in 149 checks: `cal_pass` in the three cold starts and in `chop_recal`, `recal_done` in `chop_recal`, and `restart_calibrated` in `reset_cal` | 444 s |
| 9 | As 6 and 7 with stand-in 2: the filter, flag, pump and lock detector figures of logic bench run 1 below (clamp 1.36 kOhm, reset pulse 294 ps) and a typed table of 55 MHz a band, band 0 at 5.41 GHz, 80 MHz down and 60 MHz up, so that 5.0 GHz lies 25 MHz below band 7 and 30 MHz above band 8 | 0 failures in 161 checks over the 18 cases | 531 s |
| 10 | Tree at 3dd95cc (two-part tuning lag). Stand-in 3: every figure of logic bench run 2 below, which is the fit at tt up to its lag run (real VCO table, band 6 nearest 5.0 GHz), the two-part lag of the fit runs record (0.44 at once, 0.24 with 15 ns, the rest with 74 ns) and `fit_vco_startup` 167.6 ns. 18 cases | 7 failures in 161 checks. `cal_pass` in the three cold starts and `restart_calibrated` in `reset_cal`: the chopped search's crossing fell on code 16 and was read before the averager had settled (notes, calibration settling). `timeout_fast_band` (3 checks): band 4, two from the best, reaches 5.0 GHz above `vc_low` in this table and locked before the timeout, so the case's set-up was wrong, not the logic | 506 s |
| 11 | bb0e156: the calibration's settling at 16 cycles, the timeout cases forcing the nearest band that misses the target inside the window (bands 8 and 3, each stepping once to 7 and 4 at the timeout and locking there), the cases after CAL moved later. Stand-in 3 | 0 failures in 161 checks. Lock from reset at 12.5 us (nominal, band 6), 12.3 us (+2%, band 4) and 12.8 us (-2%), CAL 4.3 to 4.4 us. Release phases in the acquisition cases -70, +21, +109 and -160 deg | 579 s |

In run 6, lock from reset came at 12.5 us (nominal), 12.4 us (+2%) and 13.0 us (-2%), and CAL
ended 2.8 to 2.9 us later. The feedback phase at the clamp's release was +125, -142, -53 and +38 deg
in the four acquisition cases. A window flag rose for a moment after the release in six of the
seven cases that release the clamp at their best band (the filter's resistor carries the first wide pump
pulses), and each of them still locked, because the flags had fallen by the end of the 256 cycles.

## Logic bench runs

`signoff sim signoff/pll.toml logic --corner tt` in a clean copy of the tree at the stated commit,
after `make -j4 netlists osdi cosim` there. CPU is the run's user time.

| Run | Commit | Outcome | CPU |
|---|---|---|---|
| 1 | 46b995a | `unknown_outputs = 0`. The fit measured the filter, flags, pump and lock detector (clamp 0.845 V and 1.36 kOhm, reset pulse 294 ps) and stopped in `vco.vco_table`: band 10 at 0.350 V did not oscillate. No case ran, and both rows of the bench were not measured | 210 s |
| 2 | 3dd95cc | `unknown_outputs = 0`. The fit passed the VCO table (band 6 at 4.904, 4.990 and 5.064 GHz at 0.35, 0.85 and 1.35 V, 43 to 49 MHz a band near 5 GHz), the I/Q run and the comparator, and stopped in its tuning lag run: a lag time constant of 118 ns, longer than the 108 ns after the step. No case ran | 453 s |
| 3 | 3dd95cc with `tests/faults/cal_chop_sense.patch`, `make -j4 netlists osdi cosim` | Stopped in the fit's lag run as run 2, so the fault's `failures` was not measured on the bench itself | 464 s |
| 4 | bb0e156 | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 161`; rows `logic_bench` and `logic_reset` met. Lock from reset at 12.4 us (nominal), 12.2 us (+2%) and 12.8 us (-2%), CAL 4.3 to 4.4 us, code 16 frozen (zero error at 16.02). Release phases -25, +68 and +123 deg in the cold starts and +148, -121, -32 and +60 deg in the acquisition cases. `fit_vco_startup` 191 ns. Fit 584 s of CPU (VCO table 333, start-up 119, lag 66, own decks 57, pump 9); the cases and reset test about 645 s | 1251 s (19.8 min user, 1.1 min system), run beside run 5 |
| 5 | bb0e156 with `tests/faults/cal_chop_sense.patch` applied to a copy, `make -j4 netlists osdi cosim` there | `failures = 6` of 161 checks, row `logic_bench` missed: `cal_pass` in the three cold starts and in `chop_recal`, `recal_done` in `chop_recal`, `restart_calibrated` in `reset_cal`. `unknown_outputs = 0` | 1277 s (20.2 min user, 1.1 min system) |
| 6 | c672a33 (case decks four at a time, judged in case order) | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 161`; rows `logic_bench` and `logic_reset` met. The release phases are those of run 4, and `fit_vco_startup` is 191 ns again. Wall 738 s: the reset test and fit 9.4 min (16:43:23 to 16:52:47), the 18 case decks 2.9 min, against about 10.7 min one after another in run 4. The machine carried three other benches' runs meanwhile | 1216 s (19.2 min user, 1.1 min system) |
| 7 | c672a33 with `tests/faults/cal_chop_sense.patch` applied to a copy, `make -j4 netlists osdi cosim` there, after run 6 | `failures = 6` of 161 checks in 18 cases, row `logic_bench` missed: the same six checks as run 5. `unknown_outputs = 0`. Wall 730 s: the reset test and fit 9.2 min (16:57:16 to 17:06:25), the case decks 3.0 min, beside other benches' runs (load about 7) | 1210 s (19.1 min user, 1.1 min system) |
| 8 | f66262f (the model's tuning curve as two parabolas with the measured centre gain), the logic bench of the CI run of that commit (`.ci/run` on a clean clone, empty HOME) | `unknown_outputs = 0`, `failures = 1` of 161 checks in 18 cases, row `logic_bench` missed: `slow_slip.railed_setup` read the feedback -0.002% from the reference where the case is set for -0.10%. The bench's `band_frequency` still drew the bands as straight lines, so the oscillator's scale that should leave the forced band 0.1% short at the rail left it able to lock. It now takes the model's curve from `loopgain.vco_point` (commit 55eb682) | 1020 s of case runs, fit 471 s |
| 9 | 55eb682 (the bench's `band_frequency` on the model's curve), the logic bench of the CI run of that commit | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 161`; rows `logic_bench` and `logic_reset` met | 1025 s of case runs, fit 497 s |
| 10 | 3a8d33e (the lock monitor counts misses one sample at a time; its Icarus unit bench runs before the fit; the cases as before), `nice -n 5 signoff sim signoff/pll.toml logic --corner tt` in the work tree after `make -j2 netlists osdi cosim` | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 171` (10 of them the unit bench's); rows `logic_bench` and `logic_reset` met. Fit 422.7 s of CPU (VCO table 217.3, start-up 94.5, lag 51.4, own decks 50.7, pump 8.4), the 18 case decks 492 s of ngspice transient time (relock cases 56 and 58 s, cold starts 45 to 47 s, `bias_startup` 37 s, `chop_recal` 31 s, the rest 9 to 27 s). Wall 460 s at a load of 3 to 8 | 945 s (888.8 user, 55.8 system) |
| 11 | 5cce4d0 (`railed_short` and `slow_slip` lock first and lose lock in RUN on a reference step), the same command after `make cosim` | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 182`; rows `logic_bench` and `logic_reset` met. Both slip cases locked at 3.89 us with vctrl 1.654 V (aimed at 1.650 V). `railed_short`: reference stepped +0.853% at 6.003 us, locked fell 33 reference cycles later, 7.5 cycles after the fourth missed `phase_ok` in a row, with lol one `clk_cfg` cycle after; the relock reached ACQUIRE and never read locked. `slow_slip`: stepped +0.550%, locked fell 69 cycles after the step, 7.5 after the fourth miss, vctrl 1.794 V at the fall. Lock from reset at 12.50, 12.16 and 12.66 us in the cold starts (bands 6, 4 and 8), CAL 4.2 to 4.4 us, code 16. Fit 462.4 s of CPU (VCO table 237.8, start-up 104.4, lag 56.9, own decks 52.7, pump 10.5), case decks 557 s of transient time (slip cases 26 and 23 s). Wall 508 s at a load of 5 to 6 | 1035 s (976.8 user, 58.5 system) |
| 12 | 0d1a525 (the slip cases lose lock on a step of the model's oscillator scale at 6 us, the reference left alone), `nice -n 5 signoff sim signoff/pll.toml logic --corner tt` in the work tree after `make -j2 netlists osdi cosim` | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 182`; rows `logic_bench` and `logic_reset` met. Both slip cases locked at 3.89 us with vctrl 1.654 V (aimed at 1.650 V). `railed_short`: oscillator scaled -0.845% at 6.000 us, locked fell 33 reference cycles later, 7.6 cycles after the fourth missed `phase_ok` in a row, lol 12.5 ns after; the relock reached ACQUIRE and never read locked, and the feedback ran -0.388% from the reference over the last 2 us (read afterwards from the run's `closed.txt`, on its 0.5 ns grid). `slow_slip`: scaled -0.547%, locked fell 69 cycles after the step, 7.5 after the fourth miss, vctrl 1.790 V at the fall, feedback -0.105% over the last 2 us. Lock from reset at 12.50, 12.16 and 12.66 us in the cold starts (bands 6, 4 and 8), CAL 4.2 to 4.4 us, code 16. Fit 437.5 s of CPU (VCO table 226.0, start-up 99.6, lag 50.7, own decks 52.2, pump 8.5), case decks 517 s of transient time (slip cases 23 and 20 s). Wall 429 s at a load of 2 to 5 | 989 s (931.9 user, 57.3 system) |
| 13 | e21932c (the VCO table as stepped runs and the chain passes from the first pass's end state, merged), `signoff sim signoff/pll.toml logic` after `make netlists` only, with the model's compiled oscillator left from before `scale_step` | `failures = 2` of 182 checks: `railed_short.lost_with_lol` and `slow_slip.lost_with_lol`, locked never fell, because the stale compiled oscillator ignored the scale step and vctrl stayed at 1.654 V. Void as a record of the design | 14m1.6 s user, 55 s sys (`time`) |
| 14 | As 13 after `make all` (the compiled model rebuilt) | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 182`; rows `logic_bench` and `logic_reset` met. `railed_short`: oscillator scaled -0.837% at 6.000 us, locked fell 33 reference cycles later, 6.6 after the fourth miss, vctrl 1.654 V before the step and 1.791 V at the fall; `slow_slip`: -0.538%, 69 cycles, 7.5 after the fourth miss, 1.788 V at the fall. Fit 441.9 s (VCO table 229.1, start-up 83.3, lag 59.9, own decks 59.9, pump 8.6), run beside the model and stress benches | 1008 s (the bench's own CPU line); 16m8.6 s user and 59.7 s sys by `time`, 5.0 min of wall |
| 15 | d57305f (the repaired VCO and the matched pump merged, fits shared between benches), `signoff sim signoff/pll.toml logic --corner tt` in the work tree after `make all`, beside run 32 of the model bench | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 182`; rows `logic_bench` and `logic_reset` met. The bench read the model bench's fit from `build/fitstore/` (`fit_shared = 1`, `fit_cpu_s = 0.0`) | 549.6 s in all, no fit of its own |
| 16 | dbcf8c2 (every exit from CAL and RECAL aborts on the state, trim_force aborts, a RECAL's end marks its code valid, STATUS bit 6, the chosen band settles 16 cycles under the clamp), `BENCH_WORKERS=2 nice -n 5 signoff sim signoff/pll.toml logic --corner tt` in the work tree after `make cosim`, with no stored fit | `unknown_outputs = 0`, `failures = 0`, `cases = 18`, `checks = 182` (10 of them the unit bench's); rows `logic_bench` and `logic_reset` met, with no change to the cases' expectations. The bench measured its own fit (`fit_shared = 0`): 739.2 s of CPU (VCO table 374.7, start-up 135.9, own decks 104.7, lag 90.6, pump 33.3), `fit_vco_startup` 215.7 ns. Lock from reset at 12.87, 12.55 and 12.97 us in the cold starts (bands 6, 4 and 8, read afterwards from the cases' `closed.txt`), 0.2 to 0.4 us later than run 12 with the band's 205 ns of settling, CAL 4.2 to 4.4 us, code 16. Release phases -165, -123 and -14 deg in the cold starts and +54, +141, -127 and -38 deg in the acquisition cases. `railed_short`: oscillator scaled -0.833% at 6.000 us, locked fell 33 reference cycles later, 6.6 after the fourth miss; `slow_slip`: -0.534%, 71 cycles, 7.5 after the fourth miss. Wall 17.2 min at a load of 6 to 8 (other engineers' benches) | 1556.4 s (the bench's line); 1566 s user and 43 s system by `time` |
| 17 | 5fa2364 (main merged: the model's `phase_ok` 222 ps after the reference's falling edge and `clk_cfg` 366 ps after its rising edge; the bench reads the miss run on `clk_cfg`'s edges), `BENCH_WORKERS=2 nice -n 5 signoff sim signoff/pll.toml logic --corner tt` in the work tree after `make -j4 netlists osdi cosim`, with no stored fit | Not measured: signoff stopped the command at its 30 minute time-out, with the load on the machine at 8 to 29 from other benches, so neither row `logic_bench` nor `logic_reset` has a value. Before the stop, `unknown_outputs = 0`, the unit bench passed its 10 checks, and 12 of the 18 cases ran and were judged with no failing check (the cold starts, the four acquisition cases, both timeout cases, `bias_startup`, `relock_jump` and `relock_stop`). `railed_short`, `slow_slip`, `cal_fail`, `chop_recal`, `force` and `reset_cal` did not run. Own fit (`fit_shared = 0`): 1117.1 s of CPU (VCO table 703.3, own decks 141.1, lag 104.7, start-up 86.1, pump 81.9), `fit_vco_startup` 154.1 ns, zero error at code 16.03. From the cases' `closed.txt`, read afterwards: `locked` rose at 12.78, 12.58 and 13.13 us (rst_n at 0.1 us) at the nominal, +2% and -2% references, in bands 6, 4 and 8, CAL lasted 4.30, 4.22 and 4.39 us, and code 16 was frozen. On the 0.5 ns grid every change of `phase_ok` in the cold starts lay at least 2.75 ns from a `clk_cfg` edge. Release phases +55, +130 and -168 deg in the cold starts and -96, -4, +84 and +171 deg in the acquisition cases | 1863 s user and 40 s system by `time`, 30.0 min of wall, of which the fit 1117 s |

The bench's own CPU line (`CPU of the runs`, every child process including the fit) read 927 s in run
10, 1016 s in run 11 and 970 s in run 12. Against the plan's 900 s for this bench, the fit is about
half. The tails after the last event the cases check are long: the relock cases run 7.5 us past their return to
RUN and the cold starts 8 us past theirs, which is 20 to 30% of their transient time, about 55 s
in all by proportion.

## Scratch runs of the slip cases

`railed_short` and `slow_slip` alone, from the work tree's `benches/logic.py`, on the fit of logic
bench run 10 (`fit.spice` copied, run 12's from S7 on), through a small driver that calls the
bench's `simulate_case` and `judge_cases`, unless a run states otherwise. Figures are from the
model.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| S1 | First version of the rebuilt cases, flags checked over the whole run | 2 failures in 18 checks: `flags_low` in both, because `vc_low` is high at the start while `vctrl` is still at 0 V before the clamp. The check now covers the time `locked` is high | 49 s |
| S2 | Both cases without `auto_relock`, staying in RUN after the loss | 0 failures in 18 checks, with the step and loss figures of run 11. The reference's edges ran at 6.400 ns up to 5.9978 us and 6.365 ns from 6.0042 us, with ref at 1.8 V high after the switch. In `slow_slip` the phase error grew from 8.6 ps before the step through 0.84 ns at 6.36 us, where `phase_ok` first missed | 54 s |
| S3 | As S2 on a copy of 3a8d33e with `tests/faults/lock_miss_rule.patch` applied, `make cosim` and `make osdi` there | 3 failures in 13 checks: `railed_short.lost_on_misses` and `railed_short.true_lock` (lock fell at 10.42 us on the drift rule, 697 reference cycles after the step), and `slow_slip.lost_with_lol` (lock never fell, so its later checks did not run) | 47 s |
| S4 | The cases of run 11 (`railed_short` relocking) | 0 failures in 18 checks, the figures of run 11 | 54 s |
| S5 | As S4 on the patched copy of S3 | 5 failures in 13 checks: `railed_short.lost_on_misses`, `stays_lost` (still in BIAS at the end), `true_lock` (520 reference edges) and `railed_setup` (-1.843% in BIAS, where the clamp holds vctrl), after lock fell on the drift rule 697 cycles after the step, and `slow_slip.lost_with_lol` | 53 s |
| S6 | The model's oscillator alone (`model/vcodiv.va` of 0d1a525, band 0 at 5.0 GHz, vctrl held at the centre, 2 us), with `scale_step` left out, with `scale_step=0 scale_at=1`, and with `scale_step=-0.005 scale_at=1u` | Left out and at the defaults the written `fb` waveforms are the same byte for byte. With the step the period of `fb` is 6.40005 ns before 1 us and 6.43222 ns after it, which is 1/(1 - 0.005) times the first | not measured |
| S7 | The cases of run 12 on a copy of 0d1a525 (`git archive`) with `tests/faults/lock_miss_rule.patch` applied, `make osdi cosim` there, on the fit of run 12 | 5 failures in 13 checks, the five of S5: `railed_short.lost_on_misses`, `stays_lost` (still in BIAS at the end), `true_lock` (522 reference edges) and `railed_setup` (-1.788% in BIAS), after lock fell on the drift rule 697 cycles after the step, and `slow_slip.lost_with_lol` (lock never fell). The unit bench on the same copy: 3 failures in 10 checks, `misses_4_rising`, `misses_4_falling` and `misses_5_rising` | 43 s |
| S8 | The six cases that run 17 did not reach (`railed_short`, `slow_slip`, `cal_fail`, `chop_recal`, `force`, `reset_cal`) from the bench of 5fa2364, on run 17's own fit (`fit.spice` and `params.json` copied from its stored entry), three at a time through the small driver, at `nice -n 5` | 0 failures in 49 checks over the 6 cases. `railed_short`: oscillator scaled -0.844% at 6.000 us, locked fell 33 reference cycles later and 6.1 after the fourth miss read on the `clk_cfg` edges, vctrl 1.654 V before the step and 1.791 V at the fall. `slow_slip`: -0.545%, 69 cycles, 6.1 after the fourth miss, 1.796 V at the fall. Run 16's 6.6 and 7.5 cycles were counted from a read half a period after the reference edge, half a cycle before the lock monitor's own sample | 202 s |

The Icarus part of the logic bench (`unit_benches` of `benches/logic.py`) on the same patched copy:
3 failures in 10 checks, `lock_monitor.misses_4_rising`, `lock_monitor.misses_4_falling` and
`lock_monitor.misses_5_rising`. On the product tree it passes all 10, and on the lock monitor
before 3a8d33e it fails `misses_4_rising` alone.

## RTL bench runs

`benches/logic_rtl.py` (Icarus 13.0, `rtl/tb/pll_ctrl_tb.sv` around its behavioural loop), in the
work tree or in a copy of the tree made by `git archive` at the stated commit. The logic alone, no
model and no transistors. CPU is the bench's own `cpu_s` (iverilog and vvp).

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| R1 | 5a5a9b0 (the new sequences) with the first version of the bench, `vvp` by hand | 2 failures in 196 checks: `lol_in_recal.no_cal` and `recal_cut_short.no_cal`. The bench's own mistake: both cases cleared their record of states while in RECAL and then counted RECAL itself as a new calibration. They now look for CAL only | 5.3 s (`time`) |
| R2 | As R1 with the bench fixed | 0 failures in 196 checks over 21 cases, 482 us of simulated time | 5.3 s |
| R3 | The RTL of 9b0db3b (before these sequences) with the bench of R2 | 30 failures in 196 checks: `band_settled` in the 16 cases that search (the band switched in the cycle of the release, as the design review noted), `trim_force_cal.forced`, `left_as_was` and `cleared` (J5: state stayed CAL), `recal_lol_relock.straight_to_run` (J4), `lol_in_recal.done`, `recal_cut_short.done` and `enable_low_recal.abort_flag` and `restart` (J6: cal_done low), `recal_then_relock.done`, `trim_held` (12 moves) and `calibration_idle` (318 cycles) (G10), `lol_in_recal.trim_held`, `lol_in_cal.aborted` and `enable_low_cal.abort_flag` (no cal_abort flag) | 5.2 s |
| R4 | dbcf8c2, `BENCH_WORKERS=2 nice -n 5 signoff sim signoff/pll.toml logic_rtl --corner tt` in the work tree | `failures = 0`, `checks = 196`, `cases = 21`; row `logic_rtl` met | 5.2 s (6.9 s of wall in all) |
| R5 | Copy of dbcf8c2 with `tests/cases/logic_rtl_rules/recal_validates_code.patch` (a finished RECAL does not mark its code valid) | 2 failures: `recal_lol_relock.straight_to_run`, `recal_lol_relock.done_held` | 4.2 s |
| R6 | As R5 with `trim_force_aborts.patch` (trim_force ignored in CAL and RECAL) | 3 failures: `trim_force_cal.forced`, `left_as_was`, `cleared` | 3.9 s |
| R7 | As R5 with `recal_cut_short_done.patch` (a RECAL cut short leaves cal_done low) | 5 failures: `enable_low_recal.abort_flag` and `restart`, `lol_in_recal.done`, `recal_cut_short.done`, `recal_then_relock.done` | 3.4 s |
| R8 | As R5 with `abort_after_start.patch` (the abort lost in the cycle after cal_start) | 1 failure: `recal_then_relock.calibration_idle`. The trim stays held, because it follows the calibration only in CAL and RECAL | 3.3 s |
| R9 | As R5 with `band_settles.patch` (the last band change and the release in one cycle) | 16 failures: `band_settled` in every case that searches | 3.2 s |
| R10 | As R5 with `window_flag_rule.patch` (the window flags no longer drop lock) | 16 failures: the whole of `lol_window_flag`, `lol_clear.sticky` and `kept_by_zero`, and `trim_force_cal` from its relock on (its loss of lock comes from `vc_high`) | 5.5 s |
| R11 | As R5 with `relock_branch.patch` (a RELOCK write ignored) | 23 failures: the whole of `relock_write` and `recal_then_relock`, and `recal_cut_short.done`, `code`, `relocked` | 3.4 s |
| R12 | As R5 with `enable_branch.patch` (enable low ignored) | 72 failures: every check of the six `enable_low_` cases | 4.1 s |
| R13 | As R5 with `tests/faults/cal_chop_sense.patch` as regenerated on the new RTL | 12 failures: `cold_start.code` (code 16 against zero error at 21.4) and `status` (cal_fail set), the four restarts that calibrate, `lol_in_cal.recalibrated`, `lol_in_recal.done` and `recal_cut_short.done` (cal_fail high from CAL), `trim_force_cal.recalibrated`, `recal_lol_relock.recal_code` and `relocked` | 3.2 s |
| R14 | As R5 with `tests/faults/lock_miss_rule.patch` as regenerated | 19 failures: `misses_4_rising.lost`, `misses_4_falling.lost`, and every check of `lol_in_cal` and `lol_in_recal` after their loss of lock, which never came | 3.1 s |
| R15 | Copies of cb7623f, each fault patch applied with `patch -p1`, the bench run, the patch reversed with `patch -R`, the bench run again | `cal_chop_sense`: 0, 12 and 0 failures in 196 checks (clean, patched, reversed); `lock_miss_rule`: 0, 19 and 0 | 3.1 to 5.3 s a run |
| R16 | a8404fd, `BENCH_WORKERS=2 nice -n 5 signoff sim signoff/pll.toml logic_rtl --corner tt` in the work tree | `failures = 0`, `checks = 196`, `cases = 21`; row `logic_rtl` met | 5.1 s |
| R17 | 5fa2364 (main merged: the new lock detector and pump, the model's `phase_ok` 222 ps after the reference's falling edge and `clk_cfg` 366 ps after its rising edge), `BENCH_WORKERS=2 nice -n 5 signoff sim signoff/pll.toml logic_rtl --corner tt` in the work tree after `make -j4 netlists osdi cosim` | `failures = 0`, `checks = 196`, `cases = 21`; row `logic_rtl` met. The RTL bench's own loop is unchanged by the merge | 6.3 s (8.1 s user, 0.3 s system, 8.4 s of wall by `time`) |

## Reset test and lint

| Run | Outcome |
|---|---|
| `make -C rtl reset` (Icarus), after every change of the RTL above | 8548 samples, 0 unknown or floating output bits |
| `make -C rtl unit` (Icarus), lock monitor at 3a8d33e | 10 checks, 0 failures |
| `make -C rtl lint` (Verilator 5.046, `-Wall`) | clean, after the calibration's mean was written without an unused bit |
| `make -C rtl synth` (Yosys) | no latch |
| `make -C rtl reset`, `unit`, `lint` and `synth` on 5a5a9b0 and again at bcf3e52 (the new sequences) | reset test 8552 samples with 0 unknown or floating output bits; lock monitor 10 checks, 0 failures; lint clean with `-Wall` after the calibration's unused `active` output and the sequencer's `cal_busy` input were removed; no latch |
| `make -C rtl sequences` (the RTL bench's testbench by hand) at c31713a | 196 checks, 0 failures |
