# Whole transistor loop at tt

Runs of the `loop` bench (`signoff sim signoff/pll.toml loop --corner tt`), every analog block as
transistors, schematics with junction areas and wire estimates, on this machine (8 cores shared with
other runs). CPU is the bench's ngspice time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Clamp at the window centre, pump off, a free-running pass of the whole loop to place the reference, then the same run with the reference 0.5 ns ahead at release, 1.0 us | Stopped by hand: the free-running pass alone ran at 8.7 CPU seconds per simulated ns, so the run would have taken over 2.5 hours | not finished |
| 2 | Preset control voltage from two short runs of the oscillator and dividers alone, reference 0.1 ns ahead at release, 0.36 us | Stopped by hand to take the lighter lock detector (184 to 58 transistors) | not finished |
| 3 | As run 2 with the lighter lock detector | Not locked: 118 ps peak to peak and -932 ppm over the last 20 cycles. The pump's slow and unequal enable kicked vctrl by 0.45 V (notes, pump enable surge) | 2036 s |
| 4 | Pump on from the operating point, clamp off, `.ic` on vctrl at the preset 0.868 V, reference started in step with the free-running feedback and stepped 0.1 ns ahead at 55 ns, 0.36 us after the step | Not locked: 65 ps peak to peak and +447 ppm over the last 20 cycles, phase error still falling from 415 ps. The phase detector came out of the operating point with its down output high, and the pump pulled vctrl from 0.87 V to 0.15 V before the first reference edge at 5.6 ns (notes, phase detector start state). Power 26.0 mW | 692 s |
| 5 | Pump on and clamp holding vctrl at its level (0.841 V from the bias and pump's operating point) from the start, reference started in step with the free-running feedback at 0.841 V measured over 30 to 49 ns, stepped 0.1 ns ahead with the clamp released at 101 ns, 0.6 us after | The bench stopped on ngspice's 'out of range for cosh' from the clamp's tanh edge, printed after the run had ended at 0.70 us; read from its waveforms: not locked, 30.7 ps peak to peak and -240 ppm over the last 20 cycles, error -24 ps and falling with a 0.19 us tail. The phase error had grown to 300 ps during the hold: the oscillator's frequency fell by about 1500 ppm between 30 and 100 ns (notes, oscillator drift after start-up), and the lock point was 0.92 V against the clamp's 0.84 V | 1219 s |
| 6 | As run 5, with the free-running pass run up to the step (0.841 V, -2655 ppm over its last six cycles) and the reference placed on its last edge before the step; 1.0 us after the step | The bench stopped on two 'out of range for cosh' errors from the kit's varactor model (`b.xtop.xvco.xvaractor.xc10.bcg`, `...xc18.bcg`) while gmin stepping searched the operating point. Read from its waveforms: locked, 2.2 ps peak to peak and +17 ppm over the last 20 cycles, phase error 300 ps at the release, 407 ps at most, -48 ps at most the other way, then a static -15 ps; vctrl 0.935 V at the end | about 2270 s (process table; the bench stopped before printing it) |
| 7 | As run 6, with the operating point solved with vctrl held at the clamp level by `.ic` (released at t = 0). This is the `loop` bench of the CI sign-off run of 2026-12-22 on a clean clone of commit 609e1ec | Locked: 0.96 ps peak to peak and +7.4 ppm over the last 20 cycles; phase error 146 ps at the first edge after the release, 210 ps at most, settled within 10 ps of its final value 518 ns after the step, final error -17.2 ps (feedback early); vctrl 0.934 V at the end; power 26.0 mW | 2403 s |

Runs 3 to 6 missed lock; run 6 locked by its waveforms but its bench stopped on the varactor
model's error messages, so run 7 is the first measured lock. The -17 ps static phase error of run
7 is not judged by any row. Its cause (unequal up and down currents, the detector's reset path or
leakage) has not been run down; it is left as it is.

## Settle and loop benches from the lock point

From here the whole transistor deck starts in lock: band and vctrl at the lock point of the fitted
table, the oscillator's slow nodes preset to their settled values (`vco_settled_nodes` of the VCO
bench), the filter's C1 at the lock point, the phase detector's reset held during the operating
point, a short pass with the pump off to find how far vctrl moves as the tank starts, and chain
passes that retune vctrl until the oscillator is within 20 ppm of 5 GHz. The reference is placed on
the last chain pass's feedback edges and steps 100 ps ahead (notes, starting the transistor loop in
lock). The settling run uses the fitted oscillator and dividers with every other block as transistors.
Scratch runs (8 to 12) used a stand-in fit table (Kvco 166 MHz/V in band 6, pump 400 uA) and the
netlists of commit 33a8621's parents, under /tmp; they are recorded for their CPU and set-up only.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 8 | Scratch, tt. Settling run, reference 1.6 ns ahead, vctrl at the clamp level (0.841 V), 60 cycles, 10 ps steps, twice | Both void: the reference's gate term lost its parentheses and the reference ran at half the supply with false edges (notes, brace expressions in sources) | 139 and 149 s |
| 9 | As run 8 with the reference fixed | Not settled in 384 ns: error 1.6 ns falling to -113 ps with a slow tail, vctrl driven to 1.34 V on the first cycles | 141 s (0.37 s a simulated ns) |
| 10 | Scratch, tt. Settling run, reference 0.5 ns ahead, 250 cycles, 20 ps steps | Settled 429 ns after the first edge, locked by the 50-cycle rule (0.10 ps peak to peak, -0.3 ppm), static error -16.4 ps, vctrl 0.893 V | 353 s (0.22 s a simulated ns) |
| 11 | Scratch, tt. Ten cycles: lift pass, two chain passes (261 ppm, then 107 ppm after a retune on the stand-in slope), locked run to 10 cycles after the step | Count 10, error 0.6 ps before the step, 98.8 ps at the step and 43.6 ps ten cycles on, vctrl up 50.2 mV, correction of the right sign. The lift pass's correction had the wrong sign (vctrl rises 5 mV as the tank starts), which left 6 ppm/ns of drift in the chain passes; fixed since | about 460 s for the four transistor passes (2.3 s a simulated ns) |
| 12 | Scratch, run 11's waveforms against the fitted model's phase step on the stand-in table | model_error_pct 40.8: the stand-in's Kvco (166 MHz/V) is about twice the slope the chain passes saw (about 70 MHz/V), so the model corrects faster; the real fit is needed | seconds |
| 13 | `settle` bench, tt, through signoff with the block fit (cells of 07:05) | Settling run settled: 160 ns within 10 ps of its final -2.3 ps, 0.77 ps peak to peak and -2.4 ppm over the last 50 cycles, vctrl 0.921 V. The bench then stopped in `vco_settled_nodes`, whose deck named a node of a VCO schematic still being edited; no ten-cycle figures | fit 397 s, settling run 277 s |
| 14 | Scratch, tt, run 13's fit and netlists, the VCO bench's committed `vco_settled_nodes`. Ten cycles with the two-point start | VCO bench 5004.08 MHz at the fitted lock point 0.9196 V and 4999.62 MHz at 0.8882 V (141 MHz/V, against the fitted table's 163), whole deck 217 ppm above the VCO bench; chain passes at +1032, -63.6 and +3.3 ppm, vctrl 0.8852 V. Count 10, error -0.05 ps before the step, 100.1 ps at it and 54.2 ps ten cycles on, vctrl up 53.0 mV, sign right. model_error_pct 47.3: the model's error falls to 26.7 ps in ten cycles, the transistors' to 54.2 ps. The whole deck's frequency follows vctrl with a lag, its gain rising from 33 to 93 MHz/V over the ten cycles against 141 MHz/V settled (notes, tuning lag of the varactor bias) | 343 s of runs, 411 s with the VCO bench's two points |
| 15 | Scratch `loop` bench, tt, run 13's fit and netlists, committed `vco_settled_nodes`. Started in lock as run 14, 100 ps step, 66 cycles after it (the fitted model's settling plus the 50-cycle lock window) | Not locked: 43.6 ps peak to peak and +57 ppm over the last 50 cycles, since the transistors settle more slowly than the model (within 10 ps 294 ns after the step, error -1.3 ps at the end against a final -14 ps). Error -0.05 ps before the step. Power 26.6 mW. model_error_pct 57.9 (tuning lag, as run 14). The run length follows the model, which is too short while the model misses the lag | 756 s of runs (loop run 633 s), 828 s with the VCO bench's points; about 1230 s with the fit of run 13 |

## Runs on the VCO with the amplitude loop

From run 16 the VCO has the amplitude loop and the shorter varactor bias time constants, and the
presets take the amplitude loop's nodes (`xcore.ctl`, `xcore.ci`, `xcore.peak`, `xcore.level` and the
rest that `vco_settled_nodes` returns). Scratch runs 16 to 19 use a stand-in fit at tt: the block fit
of the time with its VCO table replaced by the VCO bench's own points at tt (signoff run of 14:30,
which stopped on band 0's drift after all 96 points had run), the window centre taken as the mean of
its 0.80 and 0.90 V points. The netlists are those of 14:22, before the pump's clamp change.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 16 | Scratch, tt. VCO alone (bias cell, I/Q divider load), band 6, vctrl from an ideal source at 0.9153 V stepped by +50 mV in 100 ps at 150 ns, 350 ns | Tank frequency over 2 ns windows after the step: 40.7 MHz/V at once, 65 after 10 ns, 81 after 20 ns, 106 after 60 ns, 120 after 180 ns. One lag fits as 40.4 MHz/V at once and 77.9 MHz/V with 31.9 ns (1.3 MHz/V rms); two lags fit as 33.4 MHz/V at once, 38.7 MHz/V with 13.5 ns and 48.6 MHz/V with 50.6 ns (0.14 MHz/V rms). `xvaractor.well_low` follows the step by +8.5 mV in 5 ns and +26 mV after 170 ns, so the slices on `well_low` carry the lag | 73 s |
| 17 | Scratch, tt. Settling run (settle bench's first part), stand-in fit, lock point band 6 at 0.9153 V (148.8 MHz/V fitted) | Settled: 1.68 ps peak to peak and -5.2 ppm over the last 50 cycles, within 10 ps of its final 1.95 ps 365 ns after the first edge, vctrl 0.916 V | 198 s |
| 18 | Scratch, tt. Ten cycles (settle bench's second part) after run 17 | VCO bench 5006.24 MHz at 0.9153 V and 4999.77 MHz at the second point (132.7 MHz/V local), whole deck 202.6 ppm above the VCO bench, lift 4.35 mV; chain passes at +1451, -72.3 and +4.6 ppm, vctrl 0.8633 V. Count 10, error -0.00 ps before the step, 100.07 ps at it and 54.88 ps ten cycles on, vctrl up 52.7 mV, sign right. Tuning gain of the whole deck by cycle: 28.2, 48.6, 59.2, 67.1, 73.6, 79.2, 83.6, 88.4, 91.9, 95.7 MHz/V. The bench then stopped in the model's phase step, since the model had just taken the lag's parameters, which the stand-in fit lacked | 162 s for the ten cycles, 563 s for the bench without the fit |
| 19 | Scratch, run 18's waveforms against the model's phase step with the lagged oscillator, fitted anew (FIT's lag run: 128.5 MHz/V, 0.518 at once, 30 ns) | model_error_pct 31.2: the model's vctrl deviation peaks at 42.6 mV in cycle 6 and falls to 36.3 mV, the transistors' rises to 52.7 mV by cycle 10. With the lag's share and time constant set by hand in the stand-in, 0.34 and 32 ns gives 25.4, 0.34 and 45 ns 22.3, 0.28 and 50 ns 19.2 | fit 137 s, model seconds |
| 20 | Scratch `loop` bench, tt, stand-in fit of run 17 with the static tuning model. The run pauses where the model has settled and held lock (69 cycles after the step) and goes on by 16 cycles while the transistors' own error has not settled within 10 ps or their last 50 cycles do not read locked, to 130 cycles at most | Locked at the fourth pause, 117 cycles after the step: 0.87 ps peak to peak and -0.38 ppm over the last 50 cycles, error -0.09 ps at the end, vctrl 0.870 V. At 69 cycles the error was still coming back from -25 ps (27 ps peak to peak), and at 101 cycles it had 9.8 ps peak to peak but -27.9 ppm. Error 100.07 ps at the step, settled within 10 ps 326 ns after it. Power 27.3 mW. model_error_pct 53.4 against the static model (the model ran before the lag was added) | loop run 1462 s, runs 1598 s, bench 1676 s without the fit |
| 21 | `settle` bench, tt, through signoff, fit of 15:32 | Stopped in the fit's lag run: lag time constant 118 ns longer than the 108 ns after the step. The VCO table ran (band 6: 4.9038, 4.9902, 5.0635 GHz at 0.35, 0.85, 1.35 V). No settle figures | 468 s, all in the fit |
| 22 | `settle` bench, tt, through signoff (commits to 2f1aa5e, fit with the two-part lag: 0.469 at once, 0.295 with 23.5 ns, 0.236 with 118 ns, lag run's gain 143.2 MHz/V) | All four figures. Settling run settled: 0.63 ps peak to peak and -1.79 ppm over the last 50 cycles, within 10 ps of its final -3.40 ps 416 ns after the first edge, vctrl 0.918 V. Lock point band 6 at 0.9171 V (146.8 MHz/V fitted); VCO bench 4999.03 MHz there and 4997.09 MHz at the second point (128.9 MHz/V local); whole deck 222.6 ppm above the VCO bench, lift 3.68 mV; chain passes at +27.7, -37.1 and -0.1 ppm, vctrl 0.9174 V. count_error 0 (10 edges), error -0.12 ps before the step, 99.82 ps at it and 57.35 ps ten cycles on, vctrl up 56.3 mV, sign_ok 1. Tuning gain by cycle: 10.9, 31.2, 43.9, 52.8, 60.1, 66.3, 72.1, 76.9, 81.5, 85.3 MHz/V. model_error_pct 31.23 (unmet): the model's deviation peaks at 43.5 mV | fit 535 s (VCO table 328 s), settling run 302 s, chain passes 78, 69 and 62 s, ten cycles 246 s, the VCO bench's two points and the model about 88 s; bench 1380 s (23 min wall with 8 workers on the machine) |
| 23 | `loop` bench, tt, through signoff (commits to 2f1aa5e with the run-length rule of run 20; fit as run 22) | Started in lock as run 22 (chain passes +27.7, -37.1, -0.1 ppm, vctrl 0.9174 V, error -0.12 ps before the step). The model settles in 82 cycles; the transistors read locked at the third pause, 114 cycles after the step: locked 1, 2.75 ps peak to peak and +2.56 ppm over the last 50 cycles, error -4.99 ps over them, settled within 10 ps 333 ns after the step, vctrl 0.9256 V. power_mw 26.70. model_error_pct 44.09 (unmet): the transistors' vctrl deviation is 54.8 mV at cycle 12 against the model's 31.3 mV, rings to -4.7 mV at cycle 42 (model -6.5 mV at 48), overshoots to +7.7 mV at cycle 78 and is still +5.8 mV at cycle 108, where the model's is 0.3 mV | fit 530 s (VCO table 332 s), chain passes 90, 67 and 73 s, locked run 2052 s; bench 2898 s (49 min wall with 8 workers on the machine) |
| 24 | `settle` bench, ss, through signoff (commits to 306401f) | Settling run not settled after 160 cycles: lock point band 3 at 0.6097 V (143.6 MHz/V fitted), 0.20 V below the clamp level 0.8042 V it starts from; 20.86 ps peak to peak and -65.2 ppm over the last 50 cycles, error -21.3 ps at the end, within 10 ps of it 806 ns after the first edge. The settling run now goes on until settled, as the loop bench does. Ten cycles: VCO bench 5001.70 MHz at the lock point (148.4 MHz/V local), whole deck 387.6 ppm above it, chain passes +727, -73.8 and +0.4 ppm, vctrl 0.5877 V; then stopped, since the feedback gave only two edges in the 20 ns chain pass (the divider starts later at ss). Chain passes are now 26 ns | fit 578 s (VCO table 336 s), settling run 309 s, chain passes 65, 60 and 62 s; no bench total printed |
| 25 | `settle` bench, ss, through signoff (commits to 957f2e5: settling run until settled, 26 ns chain passes) | All four figures, all met. Settling run settled at the fifth pause, 224 cycles: 2.87 ps peak to peak and -8.96 ppm over the last 50 cycles, within 10 ps of its final -14.3 ps 896 ns after the first edge, vctrl 0.611 V (lock point band 3 at 0.6097 V, 143.6 MHz/V fitted, from the clamp level 0.8042 V). VCO bench 5001.70 and 4998.24 MHz (148.2 MHz/V local), whole deck 330.8 ppm above it, lift 5.63 mV, chain passes +670, -66.4 and +0.6 ppm, vctrl 0.5894 V. count_error 0, error -0.40 ps before the step, 98.60 ps at it and 34.45 ps ten cycles on, vctrl up 61.4 mV, sign_ok 1. Tuning gain by cycle: 71.6, 83.4, 88.7, 92.7, 96.0, 99.2, 102.0, 104.8, 107.5, 110.1 MHz/V. model_error_pct 10.79 | fit 564 s (VCO table 337 s), settling run 406 s, chain passes 66, 69 and 72 s, ten cycles 243 s; bench 1497 s (25 min wall) |
| 26 | `settle` bench, ff, through signoff with a copy of the configuration under another name (so that its run folder did not clash with run 25's), same commits and benches | All four figures, all met. Settling run settled at 160 cycles: 1.71 ps peak to peak and -5.34 ppm over the last 50 cycles, within 10 ps of its final -4.51 ps 474 ns after the first edge, vctrl 0.870 V (lock point band 9, 185.8 MHz/V fitted, from 0.8863 V). VCO bench 5000.03 and 4997.36 MHz (178.0 MHz/V local), whole deck 183.0 ppm above it, lift 5.86 mV, chain passes +188, -75.7 and -1.0 ppm, vctrl 0.8656 V. count_error 0, error 0.11 ps before the step, 99.69 ps at it and 30.11 ps ten cycles on, vctrl up 43.6 mV at most, sign_ok 1. Tuning gain by cycle: 94.4, 114.0, 122.8, 128.5, 132.7, 136.5, 139.6, 142.4, 145.2, 147.7 MHz/V. model_error_pct 19.54 | fit 776 s (VCO table 502 s), settling run 284 s, chain passes 79, 94 and 105 s, ten cycles 276 s; bench 1697 s (28 min wall) |

## Model agreement: the varactor bias, the start in lock, the tuning curve and vctrl's load

Session of 2026-12-22 (evening), on the cells of commit cf71ffa and the changes named in each run.
Scratch runs used the run folders of the CI run of that commit (header, cells and presets at tt) under
/tmp; `signoff sim` runs are on the working tree. These are the attempts on `model_agreement` and
`model_agreement_tt` (notes, varactor bias taken from the centre tap).

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 27 | Scratch, tt. The fit's lag deck (band 6, vctrl behind 10 kOhm and 1.6 pF from 0.85 V, stepped by 50 mV at 12 ns) run for 420 ns, with and without the step, on the varactor cell as it was; and an AC run of the cell alone (taps held at 0.993 V, vctrl 0.917 V) | `well_low` follows vctrl by 0.545 with a pole near 9.5 MHz: 16.7 kOhm and about 1 pF of slice wells. The frequency's share of its final step over vctrl's share: 0.74 at 50 ns, 0.90 at 100 ns, 0.96 at 150 ns; `local` drifts -1.7 mV over about 100 ns as the follower's current moves | 2 x 120 s |
| 28 | Scratch, tt, as run 27 with the follower's drain on a node of its own fed from the taps through two 26 kOhm resistors, W=4 and a 13.2 kOhm load (four times the current at the same density) | `well_low` pole near 40 MHz, gain 0.565. Share ratio 0.88 at 50 ns, 0.95 at 100 ns, 0.98 at 150 ns; the slice gates now drift the other way through `local`. At the window top the 45 uA follower would drop about 0.6 V in the feed resistors, so this version was not kept | 2 x 120 s |
| 29 | Scratch, tt, as run 28 with the follower's drain on a new `ctap` port of the cell (the coil's centre tap) | Same as run 28 (0.88, 0.95, 0.98) | 2 x 120 s |
| 30 | Scratch, tt, as run 29 with `local` and `bias_low` from a divider on `ctap` (1.9, 4.4 and 7.9 kOhm) instead of two 7.3 kOhm resistors from the taps | Share ratio 0.89 at 50 ns, 0.96 at 100 ns, 0.99 at 150 ns; frequency at the preset point 4999.50 MHz against 4997.16 MHz. This is the cell as committed | 2 x 120 s |
| 31 | `signoff sim signoff/pll.toml vco --corner tt` on the cell of run 30 | fmin 4.5302 GHz, fmax 5.4050 GHz, overlap 87.97 MHz (met; 4.528, 5.402 and 88.7 before), 3 points rerun (about 20 before), largest drift 0.185 MHz, band 15 start-up ok in 66 ns at 0.612 V swing | 582 s wall |
| 32 | `signoff sim signoff/pll.toml settle --corner tt` on the cell of run 30, benches as in CI | settled 1, count_error 0, sign_ok 1; model_error_pct 34.61 (30.36 in CI). Lag fit 0.485 at once, 0.328 with 3.9 ns, 0.187 with 40 ns (gain 136.5 MHz/V); deck offset 166 ppm, chain passes +9.5, -48.9, -0.1 ppm; tuning gain by cycle 44.3 to 108.3 MHz/V (10.9 to 85.3 in run 22) | fit 483 s, bench 1235 s |
| 33 | Scratch, tt, run 30's cell, the lag deck run for 1.5 us | 112.9 MHz/V at 30 ns, 129.9 at 80 ns, 136.8 at 200 ns and 137.2 MHz/V from 300 ns to 1.5 us: no slower tail | 2 x 400 s |
| 34 | Scratch, tt, run 32's ten-cycle deck (whole transistor deck, presets of the lock point) with the pump off, 250 ns | The deck is not settled when the step comes at 30 ns: the centre tap starts at 0.981 V, overshoots to 0.994 V and settles at 0.992 V by about 60 ns, and the frequency falls from 5009.1 to 5006.9 MHz over the same time; then steady within 0.03 MHz. In run 32 the tank's frequency after the step rose by about 80 % of what the fitted model (its lag and 136.5 MHz/V) gives for the same vctrl | 520 s |
| 35 | `signoff sim ... settle --corner tt`: chain passes of 80 ns, the reference on the last pass's feedback edges until the step; the model's tuning curve as two parabolas with the measured centre gain (`fit_mid_ratio`) | settled 1, count_error 0, sign_ok 1; model_error_pct 29.99. Deck offset 30.7 ppm (166 before), chain passes -28.9 and -15.9 ppm (two passes), error before the step -1.33 ps, tuning gain by cycle 60.5 to 119.7 MHz/V. The phase errors of model and transistors agree within 2 ps in every cycle, but the transistors' vctrl rises to 50.4 mV against the model's 41.7 mV | fit 415 s, chain passes 160 and 166 s, ten cycles 318 s, bench 1379 s |
| 36 | Scratch: the vctrl node's impedance at tt with the filter, the idle pump from the bias cell, the monitor and the varactor cell (taps on 0.992 V); run 35's model step rerun with its C2 | C2 fits as 2.30 pF (1.61 pF for the filter alone; R 9953 Ohm, C1 24.21 pF, 2.4 % worst): vctrl's own decay after each pump pulse in run 35 is 20 ns, which 2.2 pF gives. With C2 = 2.30 pF the model's error on run 35's transistors is 23.86 % | seconds |
| 37 | `signoff sim ... settle --corner tt` as run 35, with the fit's filter run on vctrl as the loop loads it (filter, idle pump from the bias cell, monitor, varactor cell on the tank's DC from the VCO table, 0.9967 V) | settled 1, count_error 0, sign_ok 1; model_error_pct 24.08 (unmet; best so far). C2 2.294 pF, R 9952 Ohm, C1 24.21 pF, fit_mid_ratio 0.855. The transistors' vctrl still rises to 50.4 mV against the model's 40.5 mV while their phase errors agree: from the filter's two node voltages the transistors put 2 to 7 fC more charge on vctrl each cycle than 400 uA times the phase error, growing with vctrl's deviation; its source is not found yet | fit 452 s, settling run 223 s, chain passes 167 and 163 s, ten cycles 351 s, bench 1426 s |
| 38 | `signoff sim ... model --corner tt` with the changes of runs 35 and 37 | lock_time 12.663 us, phase_margin 56.93 deg, bandwidth 2.601 MHz (met; 12.79, 61.87 and 2.87 in CI): the 0.7 pF that the pump, monitor and varactor add to C2 costs about 5 deg of margin | fit 454 s |
| 39 | `settle` and `loop` benches in the CI run of commit f66262f (`.ci/run` on a clean clone, empty HOME; the run was stopped in its fault checks to rerun CI on the logic bench's fix, so its spec figures are recorded here) | settle: settled 1, count_error 0, sign_ok 1 at tt, ss and ff; model_error_pct 24.08, 20.95 and 13.23 (30.36, 13.74 and 19.33 in the CI run of f830cd1): better at tt and ff, worse at ss. loop (tt): locked 1 at the fourth pause, 127 cycles after the step (-7.41 ppm and -6.28 ps over the last 50 cycles), power 26.70 mW, model_error_pct 25.23 (42.58 before); the model settles in 79 cycles. The spec runs took 3165 s of wall (2420 s before): the loop bench ran 45 minutes, its two 80 ns chain passes 364 s of CPU and its locked run 1951 s | settle 1581, 1889 and 2078 s; loop 2862 s (fit 462 s) |
| 40 | Scratch, tt, session of 2026-12-23: the `settle` bench's ten-cycle deck from a `signoff sim` run of commit 64f1b95's benches (same presets and reference), with zero-volt sources in a copy of `pll_top` between vctrl and the pump, the filter, the monitor and the VCO's varactor cell, and the pump's idle node and its two source nodes saved; the charge into each in every reference cycle | Before the step the pump gives 0.7 to 1.0 fC a cycle where 400 uA times the phase error (-2.2 to -3.0 ps) is -0.9 to -1.2 fC, and the varactor cell gives back 1.5 fC a cycle (about 0.23 uA). After the 100 ps step the pump's charge is 38.4 fC against 38.7 fC in the first cycle and then runs ahead of 400 uA times the error: 36.5 against 32.9 fC in the fourth cycle and 26.1 against 21.4 fC in the ninth, 1.7 to 2.8 fC beyond its offset in lock. Over the same cycles the idle node's offset from vctrl goes from 8.0 to 14.6 mV and back to 10.7 mV, and the pump's source nodes move about 40 mV (src_p from 351 to 308 mV above vctrl, src_n from 220 to 260 mV below) and recover over more than ten cycles. So the extra charge is the pump's own: its internal nodes lag a moving vctrl, which the model's pump, with a static idle offset, does not have. Not yet made part of the model or the design | 480 s each (two runs, the first lost its currents to a wrong vector name) |

## Shorter starts: chain passes from the first pass's end state, and a finer run length

Session of 2026-12-23, on commit c419ac6 (the benches of the CI run of 0f343e7) and the changes
named in each run (notes 830 to 832). `signoff sim` runs are on the working tree at tt, beside other
runs on the machine. Scratch runs used copies of run 41's folders (header, cells, fit, first pass
and VCO points) under a folder of their own, with the sign-off's ngspice init (note 832). Ten-cycle
scratch runs (run 48) drive the `settle` bench's own functions on run 41's fit, first pass and VCO
points, and compare with the fitted model's ten cycles rerun there (the same model_error_pct,
24.08, on run 41's transistors). Figures are from the schematic; CPU is ngspice's.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 41 | `settle` bench, tt, as in CI, with the first chain pass also writing 124 of the whole deck's slow and bias nodes (a record, which changes nothing in the run) | Every figure as in CI: settled 1, count_error 0, sign_ok 1, model_error_pct 24.08; chain passes -28.9 and -15.9 ppm, lift 3.96 mV, vctrl 0.9075 V; error -1.33 ps before the step, 96.82 ps at it and 38.19 ps ten cycles on, vctrl up 50.43 mV. The first pass's record, node by node: the tank runs +458 ppm (window to 10 ns), +68 ppm (to 30 ns) and -32 ppm (to 80 ns) and still drifts about -7 ppm a feedback period; the varactor slices, the pair's gates and the open bank drains start 8 to 23 mV from their end values (p side low, n side high) and settle over some 60 ns; the amplitude loop rings for about 15 ns (ctl +59 and -42 mV, swing 0.68 V against 0.625 V); `ci`, `vgb` and `ctap` carry 1 to 2 mV for about 50 ns; the bias cell's nodes stay within 0.01 mV; the pump's, monitor's and dividers' within a few ns of vctrl and the tank. In the ten-cycle run (pump on) the phase error walks from -0.21 to -2.95 ps over the twelve edges before the step (note 831) | fit 420 s, chain passes 156.5 and 156.7 s, ten cycles 337.0 s, settling run 229.8 s; runs 879.9 s, bench 1370.3 s (17 minutes of wall) |
| 42 | Scratch, 30 ns passes from run 41's first-pass end state with no retune: every recorded node but the digital ones preset (A), and A with the AC-coupled nodes preset 20 mV with their taps (B), run by hand without the sign-off's ngspice init | Void: both ran 1600 to 1700 ppm fast (+1627 and +1613 ppm over 20 to 30 ns) | 68 and 61 s |
| 43 | Scratch, run 41's first pass cut to 30 ns, without and with the init | Without it +1646 ppm over 25 to 30 ns; with it every feedback edge as in run 41 (+68 ppm): the init, not the presets, made run 42 void (note 832) | 50 and 60 s |
| 44 | Scratch with the init, 30 ns passes from the end state, no retune (vctrl 0.9066 V less the lift): the slow nodes of note 830 (C), and C with the AC-coupled nodes kicked with their taps (D) | C: +54 and +45 ppm over the windows to 25 and 30 ns, feedback periods +354, +137, +67 ppm. D: +25 and +30 ppm, periods +223, +77, +39 ppm; the p-side slices start within 4 mV, the n side 11 mV low. The first pass ended at -29 ppm | 62 and 67 s |
| 45 | Scratch as C with a kick of 2 mV and of 5 mV | Worse: the swing overshoots to 0.726 and 0.712 V, +99 and +72 ppm at 30 ns | 65 and 62 s |
| 46 | Scratch as C with the taps unkicked and a 60 mA, 20 ps current pulse from a source at the deck's top level on `xtop.tap_n` and `xtop.tap_p` | Void: the source's nodes are new nodes of the top level, not the tank's, and the tank started from the operating point's imbalance (swing 0.045 V at 2 ns, 0.78 V at 4 ns) | 58 s |
| 47 | Scratch as C with each AC-coupled node preset against its own offset in the first pass from 2 to 6 ns (+20 to +25 mV on the p side, -1 to -9 mV on the n side) | Overshoots the other way: -145 and -132 ppm over the windows to 25 and 30 ns | 65 s |
| 48 | Ten-cycle scratch runs: 30 ns starts with the kicked AC-coupled nodes (K) and without (P); run 41's 80 ns start with one more pass to 5 ppm (O3); 50 ns kicked starts retuned on the first pass's end (K50) and on the first pass's frequency 40 to 50 ns after its kick (K50b) | count_error 0 and sign_ok 1 in all. K: passes +58.4 and -0.7 ppm (vctrl 0.9052 V), error -0.27 ps before the step and 99.40 ps at it, vctrl up 51.45 mV, model_error_pct 25.87. P: +81.3 and -2.0 ppm, 99.48 ps, 51.89 mV, 26.67. O3: -15.9 and 0.0 ppm (0.9081 V), 96.72 ps, 50.23 mV, 23.65. K50: +31.9 and +0.1 ppm (0.9062 V), 98.52 ps, 50.49 mV, 24.31. K50b: first pass +15.6 ppm at 40 to 50 ns, one pass at -12.7 ppm (0.9058 V), -1.16 ps at the step, 98.60 ps after it, 50.65 mV, 24.64. The 30 ns starts move the figure by the walk before the step (note 831); the 50 ns ones stay within the half point that the 80 ns start moves by itself (O3) | passes after the first and ten cycles: K 56.6, 59.5 and 181.3 s; P 57.1, 57.3 and 188.3 s; O3 166.4, 146.7 and 272.2 s; K50 109.9, 105.5 and 232.2 s; K50b 90.8 and 199.2 s |
| 49 | Scratch, run 42's A (dividers' and buffers' tails preset too) again with the init | +46 ppm at 30 ns, as C: presetting those nodes moves only the first feedback edges | 64 s |
| 50 | `settle` bench, tt, commit fb78a3d: the first pass 80 ns as before, writing its end state; the later passes and the ten-cycle run from it (K50b's rule), 50 ns starts | settled 1, count_error 0, sign_ok 1, model_error_pct 24.64 (24.08 in run 41); first pass -28.9 ppm (+15.6 ppm 40 to 50 ns after its kick), one more pass at -12.7 ppm, vctrl 0.9058 V; error -0.57 ps before the step, 98.60 ps at it, 40.31 ps ten cycles on, vctrl up 50.65 mV; settling run as run 41 (settled, -3.64 ps, 1.224 ps peak to peak) | fit 422.8 s, chain passes 164.7 and 97.3 s, ten cycles 226.0 s, settling run 231.0 s; runs 719.0 s, bench 1209.4 s (12 minutes of wall): 161 s less than run 41, of which the second pass 59 s and the ten cycles 111 s |
| 51 | `loop` bench, tt, commits c50bf44 and ffa635d (run 50's start; the locked run judged every 4 cycles from the model's count, 16 before), `signoff sim` at normal priority | locked 1 at the eleventh pause, 119 cycles after the step (the model settles in 79): 2.97 ps peak to peak and -9.27 ppm over the last 50 cycles, error -6.56 ps over them, settled within 10 ps 326.4 ns after the step, vctrl 0.9087 V; power_mw 26.696; model_error_pct 26.14 (25.23 in run 39). Read again from the run's waves, the run was still settling at 111 and 115 cycles, so with 16-cycle pauses it would have run to 127 as in run 39; model_error_pct reads 26.14 for every length from 79 to 119 cycles, its largest difference being at cycle 10. Chain passes as run 50 (-28.9 and -12.7 ppm) | fit 432.8 s, chain passes 143.1 and 92.9 s, locked run 1462.4 s for 814.6 ns (1.80 s a simulated ns); runs 1698.5 s, bench 2200.1 s; 33.7 minutes of wall |

Against run 41 and the CI runs, the two changes save at tt:

| Change | Settle bench | Loop bench |
|---|---|---|
| Later passes and the locked run from the first pass's end state, 50 ns starts | second pass 59 s (97.3 against 156.7 s), ten cycles 111 s (226.0 against 337.0 s): runs 161 s less (run 50 against run 41) | second pass about 64 s, and 32 ns less before the step, about 58 s (estimate at 1.80 s a ns) |
| Locked run judged every 4 cycles | none | 8 cycles (51.2 ns), about 92 s (estimate at 1.80 s a ns, less seven more pauses of about a second each) |

The first change moves model_error_pct up: 24.64 against 24.08 (settle) and 26.14 against 25.23
(loop); the second leaves it as it is. The cause is the shorter lead before the step (note 831): the step now meets -1.16 ps of error instead
of -2.95 ps, and the error one edge after it is 98.60 ps, not 96.82 ps. The 80 ns start itself reads
23.65 when one more pass lands at 0.0 ppm instead of -15.9 ppm (run 48, O3), so the retune's 20 ppm
tolerance alone moves the ten-cycle figure by about half a point. Every other row reads the same:
settled 1, count_error 0, sign_ok 1, locked 1 and power 26.70 mW.

## The model compared on a settled start, and the start's local gain

Session of 2026-12-24. Both benches print the drift of the phase error over the last four cycles
before the step and the agreement of the phase-error response (largest difference from the model in
percent of the step). Where the ten cycles drift by more than 0.1 ps a cycle, the settle bench runs
a twin of the ten cycles with the step set to zero from the pause at the step, and subtracts it from
both the phase error and vctrl. The model is run stepped and unstepped from its own lock point, once
on the lock band's fitted curve (table) and once with that curve's slope at the lock point set to
the start's local slope from the VCO bench's two settled points (notes 870 and 871). `signoff sim`
runs at nice 5 with `BENCH_WORKERS=3`, beside other benches on the machine (load 6 to 9 on 8 cores),
so their CPU runs about 2.7 times that of the same runs on a quiet machine (run 50). Figures are
from the schematic and the model as named.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 52 | `settle` bench, tt, commit 90ab9b1 (main at 9b0db3b, before the VCO's centre-tap repair), the fit measured by the bench itself | The bench stopped after the twin run on a wrong unpacking of the twin part's result, so it printed no agreement figure; run 53 reads them from its waves. Fit: lock band 6, lag gain 136.8 MHz/V, fit_mid_ratio 0.8529, lock point 0.9191 V at 139.7 MHz/V. Local slope 127.2 MHz/V (4999.925 and 5001.832 MHz). Chain passes -32.3, -78.9 and +1.3 ppm, vctrl 0.9219 V. Settling run settled 1 in 160 cycles (0.557 ps peak to peak, -1.74 ppm, -5.65 ps). Ten cycles: count_error 0, sign_ok 1, -1.24 ps before the step, 96.72 ps at it and 28.21 ps ten cycles on, vctrl up 53.49 mV at most; start_drift_ps -0.534, so the twin ran: -3.28 ps at the step edge and -7.24 ps ten cycles on, vctrl down 2.88 mV | fit 287.3 s (VCO 162.9, lag 83.4, pump 39.6); chain passes 439.3, 260.4 and 264.1 s; ten cycles 1400.1 s as printed, which takes in the settling part's 702.3 s reaped during the run (so about 698 s; each run's CPU is now read from its own process); twin 740.6 s |
| 53 | Scratch: run 52's ten-cycle, twin and last chain-pass waves read again by the bench's own code with the unpacking repaired, the four model runs rerun from run 52's fit and local-gain fit | twin_subtracted 1, pre_step_drift_ps 0.000 (the two runs are the same deck until the step). Transistors less the twin: 98.40 ps one cycle on and 35.45 ps ten on, vctrl 55.92 mV at most. Table model: 97.49 and 34.19 ps, 44.19 mV, model_error_pct 30.21, phase_agreement_pct 3.30, transistors' vctrl per unit of phase error 1.249 times the model's. Local-gain model (fit_mid_ratio set for 127.2 MHz/V at 0.9191 V, lock point 0.9272 V): 97.69 and 38.07 ps, 44.67 mV, model_error_pct 27.64, phase_agreement_pct 2.62, ratio 1.245. Read without the twin (less the error at the last edge before the step): drift -0.534 ps, model_error_pct 26.19 (table) and 23.51 (local gain), phase_agreement_pct 3.39 and 7.27, so the twin's own 2.9 mV fall hides part of vctrl's difference and its 4 ps walk spoils the phase comparison | model runs about 20 s |
| 54 | `settle` bench, tt, commit f3f2ac3 (main merged: the VCO's centre-tap repair with presets from a start-up from enable, the lock detector and pump changes), started with run 55 of the `loop` bench beside other benches (load 5 to 19 on 8 cores) | Stopped by signoff's 60-minute time-out while the settling run was going, so no row was measured. The settling part had not forked (no idle core when it started) and ran after the ten cycles. Fit as fit run 23 (lock point 0.9261 V at 138.1 MHz/V). Local slope 125.3 MHz/V (4999.495 and 4997.616 MHz); the whole deck ran 117.0 ppm from the VCO bench (-17.2 ppm in run 52); chain passes +16.1, +36.9 and -0.1 ppm, vctrl 0.9236 V. The ten cycles ran and wrote their waves; the twin had started at the step and was stopped with the bench | fit 712.7 s; chain passes 560.2, about 340 and 330.3 s; ten cycles 597.2 s |
| 55 | `loop` bench, tt, commit f3f2ac3, started with run 54 (load 5 to 31 on 8 cores; the locked run's ngspice kept a whole core at nice 5) | Stopped by signoff's 90-minute time-out before the locked run's first pause at 590.6 ns (the model's 84 cycles after the step), so it wrote no waves and no row was measured. Fit as fit run 23, local slope 125.3 MHz/V, deck 117.0 ppm from the VCO bench, chain passes +16.1, +36.9 and -0.1 ppm, vctrl 0.9236 V, as in run 54 | fit 700.2 s; chain passes 557.5, 337.9 and 348.1 s; locked run over 3100 s without reaching 590.6 ns, against 1462 s for 814.6 ns in run 51 (the chain passes ran about 1.3 times run 52's on the merged cells at the same load) |
| 56 | Scratch: run 54's ten-cycle waves read by the bench's own code with no twin, the model runs rerun from run 54's fit and local-gain fit (schematic and model) | count_error 0, sign_ok 1, -1.30 ps before the step, 96.76 ps at it and 28.59 ps ten cycles on, vctrl up 53.48 mV at most; start_drift_ps -0.510, so the repaired centre tap leaves the drift before the step about as it was (-0.534 in run 52). Against the error at the last edge before the step: table model model_error_pct 26.08, phase_agreement_pct 3.91; local-gain model 23.48 and 7.64; transistors' vctrl per unit of phase error 1.234 and 1.227 times the model's | model runs about 20 s |
| 57 | Scratch: the twin of run 54's ten cycles (its own `ten_twin` case and presets, step 0, with the sign-off's ngspice init), run by hand after the bench had stopped, then read with run 54's ten cycles by the bench's own code | twin_subtracted 1, pre_step_drift_ps 0.000. Twin: -3.24 ps at the step edge and -7.50 ps ten cycles on, vctrl down 3.01 mV. Transistors less the twin: 98.48 ps one cycle on and 36.09 ps ten on, vctrl 55.97 mV at most. Table model: model_error_pct 30.29, phase_agreement_pct 3.22, ratio 1.246. Local-gain model (125.3 MHz/V at 0.9261 V, lock point 0.9355 V): model_error_pct 27.81, phase_agreement_pct 2.72, ratio 1.240 | twin 743.3 s (757 s of wall) |

## The locked run at the static offset, 2026-12-24

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 58 | `settle` bench, tt, commit 3b07409 (the reference at the static offset of the offset deck, the three-resistor monitor ladder, the settling run's first pause at 96 cycles), `signoff sim` with `BENCH_WORKERS=4`, beside the `loop` bench and two other benches' work | The fit read as in the CI run of 703c1db (R, C1 and C2 within 0.02 ohm and 0.1 fF). Chain passes as in that run (15.6, 36.7 and -0.1 ppm), lock_static_offset_ps -5.72. The settling run read settled at 128 cycles (pp 1.909 ps, -5.965 ppm). The ten cycles drifted by -0.146 ps a cycle before the step (read from the paused run's waves by the bench's own `pre_step_drift`), so the twin ran. The bench then failed on its own fault: the local-gain model's part was taken by its place in the list, where the offset's part now stood (fixed in 6b284c2) | fit 497 s, settling 431 s, ten cycles 579 s |
| 59 | `loop` bench, tt, commit 3b07409, `signoff sim` with `BENCH_WORKERS=3`, from 16:48 to 18:22 beside run 58, run 60 and two other benches' work (load 2 to 7 on 8 cores) | Fit as in the CI run of 703c1db, chain passes 15.6, 36.7 and -0.1 ppm, lock_static_offset_ps -5.72. Drift before the step -0.146 ps a cycle (missed, -0.534 before). The locked run read locked at 129 cycles after the step, as before: the frequency error over the lock window was still -57 ppm at 84 cycles (-60 before), so the slow tail after the step is the loop's own and not the start's. locked 1, phase_pp 2.855 ps, -8.922 ppm, power 26.445 mW, model_error_pct 27.16 (23.44 before), phase_agreement_pct 8.95 (14.08 before, now met), table_model_error_pct 28.47 | fit 418 s, chain passes 326, 259 and 252 s, locked run 4298 s, bench 5775 s |
| 60 | `settle` bench, tt, commit 6b284c2 (run 58's fault repaired, every part ended when the bench fails), `signoff sim` with `BENCH_WORKERS=3`, from 17:34 to 18:24 beside run 59 | Every row as before: settled at 128 cycles, count_error 0, sign_ok 1, start drift -0.146 ps a cycle so the twin ran, pre_step_drift 0.000 after it, phase_agreement_pct 2.97 (2.86 before), model_error_pct 27.68 (27.94 before), table_model_error_pct 30.03 | fit 535 s, chain passes 342, 218 and 247 s, ten cycles 596 s, twin 602 s, settling 498 s, bench 3261 s |
