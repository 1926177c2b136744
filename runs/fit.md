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

## Model bench runs, 2026-12-22

`signoff sim signoff/pll.toml model --corner C`: the whole fit, with the VCO's and the pump's and
lock detector's functions as they stood in the work tree, followed by the model bench. I/Q run at
the design swing of 0.66 V in these three runs.

| Run | Corner | Outcome | Fit CPU (s) |
|---|---|---|---|
| 1 | tt | Every parameter fitted and written; the model bench then gave lock time 12.94 us, phase margin 60.87 deg, bandwidth 3.569 MHz | 439.7 in all (not split by part) |
| 2 | ss | Stopped in `vco.vco_startup`: the frequency still moved more than 0.2 MHz within the last 20 ns of the start-up run. The fit's own figures, the pump's and the lock detector's were printed | not printed |
| 3 | ff | Every parameter fitted and written; model bench: lock time 13.12 us, phase margin 61.5 deg, bandwidth 2.918 MHz | 744.2: own decks 60.1, pump and lock detector 17.7, VCO table 601.6, VCO start-up 64.9 |

| Figure | tt (run 1) | ss (run 2) | ff (run 3) |
|---|---|---|---|
| fit_r (Ohm) | 9995 | 11922 | 8382 |
| fit_c1, fit_c2 (pF) | 24.19, 1.609 | 27.14, 1.806 | 21.39, 1.422 |
| fit_vc_low, fit_vc_high (V) | 0.3469, 1.3510 | 0.3502, 1.2830 | 0.3604, 1.4190 |
| fit_iq_mid (deg) | 0.004 | 0.007 | -0.040 |
| fit_trim_slope (deg a code) | -0.4285 | -0.4167 | -0.3873 |
| fit_det_gain (mV/deg), fit_det_offset (uV) | 2.803, 33.6 | 2.752, -7.2 | 2.981, 18.4 |
| fit_cmp_offset (uV) | -9.4 | -23.8 | 0.9 |
| fit_iup (uA, lo mid hi) | 396.3 394.8 384.8 | 406.4 405.2 396.8 | 403.4 401.9 395.0 |
| fit_idn (uA, lo mid hi) | 382.9 400.6 402.8 | 393.9 410.0 412.0 | 391.3 412.4 416.1 |
| fit_idle (mV, lo mid hi) | 86.7 -17.5 -83.9 | 51.4 -3.1 -36.4 | 44.7 -7.5 -42.2 |
| fit_vclamp (V), fit_rclamp (Ohm) | 0.8411, 2201 | 0.8048, 1843 | 0.8865, 914 |
| fit_cp_enable (ns) | 115.3 | 111.7 | 113.9 |
| fit_pfd_reset (ps), fit_lock_sample (ns) | 327, 1.142 | 418, 1.499 | 210, 0.875 |
| fit_vco_startup (ns) | 167.6 | not measured | 214.7 |

The fit's CPU is over its 5 minutes at both corners that finished, almost all of it in the VCO
table. The tap swing of the VCO table's run at ff was 0.61 V in band 9, the band nearest 5.0 GHz
at the window centre; the fit now drives the I/Q divider with that swing (notes, trim step and tap
swing).

Run 4 (tt, same command, after the I/Q run took the VCO table's swing) stopped in `vco.vco_table`:
band 0 at 0.850 V moved 0.295 MHz between its early and late windows, so neither the I/Q run nor
the comparator ran. 12.9 min of wall time, CPU not printed.

## Detector output: XOR mean against the averager

The fit reads the detector's differential output as the mean of the XOR outputs over whole I
cycles, ahead of the 2 x 10 ns averager. To check that this is what the averager settles to, the
fit's I/Q deck ran at tt with code 8 held for 122 ns (scratch, schematic, 0.66 V swing, 72 s CPU).

| Window from | XOR mean (mV) | Averager output (mV) |
|---|---|---|
| 10 ns | 10.243 | 2.147 |
| 20 ns | 10.431 | 4.757 |
| 40 ns | 10.522 | 8.020 |
| 80 ns | 10.563 | 10.097 |
| 100 ns | 10.567 | 10.367 |
| 115 ns | 10.567 | 10.462 |

The averager's output closes on the XOR mean with a time constant of about 23 ns and nothing in
between, since the comparator's inputs draw no DC current. The XOR mean itself creeps up by 1.2%
between 20 and 100 ns as the detector's input coupling settles, so the fit's windows (13 to 26 ns)
read the gain about 1% low.

Run 5 (tt, same command, VCO work tree of that time) stopped in `vco.vco_table` after 3.3 min:
band 10 at 0.350 V did not oscillate (0.009 V swing), so the I/Q and comparator runs did not run.

## Tuning lag of the VCO

The fit's lag run (`benches/fit_lag.sp`) starts the band nearest 5.0 GHz at the window centre from
the VCO table's end state of that point, with the bias cell and the I/Q divider as load, and steps
vctrl by 50 mV behind the filter's R and C2 at 12 ns. It runs twice, once without the step, and
fits a settled gain, an immediate share of it and the time constant of the rest to the phase that
the stepped run gains on the still one (`fit.lag_figures`). The still run drifts by 1.8 MHz over its
first 80 ns as the varactor bias settles from the preset, which is why the step is read from the
difference of the two runs and not from one.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Scratch, one run of 130 ns, band 7 at 0.85 V from the VCO bench's table files at tt (14:34, VCO work tree of that time), step at 16 ns, with a second run without the step | 6.11 MHz more at 128 ns for the 50 mV step and still rising; a fit of gain, share and time constant gave 126 MHz/V, 0.51 and 32 ns, 0.18 ps worst error | 30.5 s each |
| 2 | `fit.measure_lag` on the same files, 100 ns runs | fit_lag_fast 0.503, fit_lag_tau 27.4 ns, settled gain 123 MHz/V, 0.065 ps worst error | 47.7 s for both runs |
| 2b | `fit.lag_figures` with two lags on the runs of run 1 (step at 16 ns, 114 ns after it) | settled gain 136 MHz/V, 0.44 at once, 0.24 with 15 ns and 0.32 with 74 ns, 0.007 ps worst error against 0.18 ps with one lag; over the first 100 ns alone 136 MHz/V, 0.45, 0.24 with 15 ns and 0.31 with 72 ns | under 2 s of Python |
| 2c | Scratch: the lag deck of model run 17 (tt, band 6) with vctrl stepped from the source through 1 Ohm in place of the filter's 10 kOhm, so the step has its 100 ps edge | Two lags: 0.394 at once, 0.350 with 17.0 ns, 0.256 with 102 ns, 144 MHz/V, 0.17 ps worst error (0.008 ps behind 10 kOhm). A fit with three lags put 0.29 at once, 0.10 within 0.2 ns, 0.35 with 18 ns and 0.26 with 142 ns | 57.5 s for both runs |
| 3 | Scratch phase step of the model (`model.phase_step`, 100 ps, ten cycles, band 6 at 0.85 V) on a made-up table of 141 MHz/V, with fit_lag_fast 1 and then 0.5 at 30 ns | phase error ten cycles on 34.9 ps without the lag and 46.3 ps with it | 0.3 s each |

So with the shorter varactor bias feeds the lag is still material at tt: over half of the gain
comes late, a quarter with about 15 ns and a third with about 70 ns, against the loop's own 53 ns.
One lag left the 70 ns part out (the loop bench's runs put the model error at 31% with it), so the
model's oscillator now takes `fit_lag_fast` of the gain from vctrl at once, `fit_lag_short` through
a first-order lag of `fit_lag_tau_short` and the rest through one of `fit_lag_tau_long`. The lag
runs last 120 ns, so that the long time constant is seen for more than one of its own. The transistor comparison (model_error_pct) is the settle and loop benches' figure
and was not run here.

The share that acts at once depends on how fast vctrl moves: 0.47 behind the filter's R and C2 and 0.39 from a sharp step at tt (run 2c), and in the whole transistor deck the tuning gain in the first cycle after a phase step was 11 MHz/V of about 145 (loop runs record, run 22). So the fitted model still answers a pump pulse faster than the transistors, which is in line with the 31% model error that the settle bench read with the two-lag fit. A third, few-nanosecond lag, fitted from a sharp step, is the next thing to try. It was not done here.

## Lag and CPU of the fit by corner

From model runs 11, 13, 15 and 16 (schematic; the band nearest 5.0 GHz at the window centre).

| Corner | Band | At once | Short lag | Long lag | Settled gain (MHz/V) |
|---|---|---|---|---|---|
| tt (run 11, one lag) | 6 | 0.517 | | 0.483 with 29.7 ns | 128 |
| tt (run 17) | 6 | 0.469 | 0.295 with 23.5 ns | 0.236 with 118 ns | 143 |
| ss (runs 13 and 18) | 3 | 0.174 | 0.493 with 22.0 ns | 0.333 with 156 ns | 138 |
| ss (run 15) | 3 | 0.152 | 0.456 with 18.0 ns | 0.392 with 109 ns | 136 |
| ff (run 16) | 9 | 0.717 | 0.052 with 3.9 ns | 0.231 with 38 ns | 162 |
| ff (run 20) | 9 | 0.697 | 0.098 with 7.4 ns | 0.206 with 47 ns | 163 |

At ss and 125 C only a sixth of the gain follows vctrl at once and a third comes with over 100 ns, longer than the record after the step, so the long part is only roughly known there. Run 15, a scratch set up from run 13's folder after it stopped, wrote the same lag setup file as run 13, yet its lag records differ from the first point on. Run 18, on the tree, gave run 13's figures again, and a repeat of run 15's lag deck gave run 15's file again, so ngspice is repeatable here and the scratch copy's inputs must have differed in a way we could not trace (run 13's folder was emptied by the next run). The ss row of the table to trust is run 13's.

The fit's CPU without the VCO table and start-up (VCO functions) is 95 to 135 s a corner: own decks 26 to 29 s in the scratch runs and 39.5, 64.0 and 59.9 s in runs 18, 17 and 20 (a repeat of run 17's I/Q and comparator decks alone took 13.2 and 10.1 s, so the rest of run 17's figure is unexplained, perhaps the load of the other workers on shared cores; filter 0.3 s, monitor 3 s), pump and lock detector 12 to 16 s (the lock case now runs once for both the reset pulse and the sample delay, 6 to 7 s less), lag 49 to 62 s. The VCO start-up took 68 to 115 s and the VCO table 312 to 338 s in runs 17 and 18 (5 to 8 min in runs 10, 13 and 14), so the whole fit took 582 s at tt, 540 s at ss and 738 s at ff (run 20, VCO table 494 s), over the 5 minutes mostly in the VCO table.

## Each bench's fit measures what it reads

Session of 2026-12-23. The `settle` and `loop` benches now fit the lock band alone (`fit.fit` with
scope `lock`): every band at the window centre, the band nearest 5.0 GHz there at both window ends,
the pump with the phase detector's and lock detector's timing, the filter and the tuning lag. They
read no start-up, monitor, I/Q or comparator figure, and their model decks (`model/vcodiv_lock.spice`,
`benches/model_lock_step.sp`) leave those out. The `model` and `logic` benches keep the whole fit.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 21 | `signoff sim signoff/pll.toml settle --corner tt` on commit b259a5d, VCO table still as point runs (four chains of four bands at the centre, then one chain for the lock band's two ends), beside four other benches | Lock band 6 (as before), fit_mid_ratio 0.857, lag shares 0.484 at once, 0.331 with 4.0 ns, 0.186 with 40.8 ns. Settle rows as in the CI run of 0f343e7: settled 1, count_error 0, sign_ok 1, model_error_pct 24.09 (24.08 before) | fit 162.5 s (VCO 101.8, lag 51.1, pump and lock detector 8.9, filter 0.6), where the whole fit took 456 s at tt; bench 1034 s (1657 s before) |
| 22 | As run 21 on commit 0e88991, with the loop filter's C2 cut to 0.9 pF (model runs 24 to 28) | Lock band 6. settled 1, count_error 0, sign_ok 1; model_error_pct 29.38, worse than run 21's 24.09 on the old filter | fit 155.4 s; chain passes 155.5 and 148.9 s, ten cycles 288.7 s, settling run 229.2 s; bench 1046.5 s |
| 23 | `settle` bench at tt on f3f2ac3 (main with the VCO's centre-tap repair, whose tables take their presets from a start-up from enable), `signoff sim` at nice 5 with `BENCH_WORKERS=3` beside the `loop` bench and other benches (load 7 to 9 on 8 cores); the `loop` bench's fit in the same run | Lock band 6, lag gain 134.0 MHz/V, fit_mid_ratio 0.8375, lag shares 0.475 at once, 0.337 with 3.75 ns, 0.188 with 40.0 ns, tank dc 0.9974 V; the lock point 0.9261 V at 138.1 MHz/V | settle: fit 712.7 s (VCO 514.8, lag 135.0, pump 60.5); loop: fit 700.2 s (VCO 530.0, lag 128.4, pump 40.2); against 287.3 s in loop run 52 on the same machine before the merge: the centres' table and the lock band's ends each ran a start-up from enable of about 135 s |
| 24 | Scratch: `fit.fit` with scope `lock` on run 23's header and cells (with the sign-off's ngspice init), commit 986f0eb's fit, in which one start-up from enable presets both tables | Every parameter as in run 23 | fit 540.9 s (VCO 389.6, lag 84.5, pump 65.6) against 712.7 s |
