# CI time

The attempts on CI's wall time (design review F8, `ci_time` in `signoff/pending`). Earlier attempts
are in the loop record (benches ordered longest first, the others at nice 10, the VCO table and the
logic cases in parallel processes, the transistor loop brought nearer the model).

## Where the time goes

Session of 2026-12-23, read from the run folders of the CI run of commit 55eb682 (4017 s of wall:
spec runs 2992 s, planted faults 1006 s).

- The sign-off starts its jobs in the order of the rows in the locked limits. The first eight were
  the `vco` bench at three corners and five `stress` conditions; each `stress` job ran its four cases
  in one ngspice process for about 3 minutes, so the `loop` job started 6.6 minutes after the spec
  runs began and ended them 43 minutes later (fit 4 minutes, chain passes 7 minutes, locked run 31
  minutes for 917 ns of the whole transistor deck).
- The spec runs used about 17,400 s of CPU (`vco` about 2,100, `stress` 1,920, `vco_temp` 1,020,
  `lockdet` 450, `pump` 60, `model` 2,250, `settle` 5,325, `loop` 2,729, `logic` 1,520), which is
  36 minutes on 8 cores even if packed without a gap. The planted faults used about 5,700 s (the
  `model` bench at three corners, the `logic` bench, `stress` at nine conditions), 12 minutes on 8
  cores; in that run the sign-off started the `model` bench of the filter fault at ff only when its
  ss run had ended. So CI cannot come under 45 minutes on this machine without cutting CPU, whatever
  the order of the jobs.
- The block fit runs in every `model`, `settle`, `loop` and `logic` job, twelve times in all, about
  6,600 s of CPU.
- The whole transistor deck costs about 2 CPU s a simulated ns, eight times the VCO tuning deck. It
  holds 693 MOSFETs, of which the VCO, the dividers and the I/Q path hold 169; the rest are the phase
  detector, lock detector, reference divider, pump, monitor, comparator and detector, which the
  simulator evaluates at every 4 ps step like the rest.

## Runs

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Scratch, tt: the locked run's folder from the CI run of 55eb682, stopped at 60 ns, with the kit's ngspice init file; the time step's ceiling at 4 ps (as the benches), 8 ps, 12 ps and 8 ps with reltol 2e-3. A first set without the init file, not comparable with CI, also tried Gear integration and a 20 ps ceiling | 4 ps reproduces the CI run's feedback edges exactly. 8 ps takes 89 s against 135 s, 12 ps 65 s, but the oscillator runs slower: the feedback edges fall 26 ps later each reference cycle at 8 ps (about 4,000 ppm) and 68 ps at 12 ps, trapezoidal integration's frequency error, which grows with the square of the step (about 0.13 % at 4 ps). A longer step would move every VCO figure and the lock point, so the step stays. reltol changed nothing (the step is at its ceiling). Gear was no faster than trapezoidal and shifted the frequency like an 8 ps step | 60 ns runs, 65 to 135 s each |
| 2 | Scratch, the same deck with KLU in place of the Sparse solver | Aborts at 0.2 ns: the varactor model's charge expression overflows (cosh of 42,106) and the step shrinks to nothing at a bank switch's drain. On the VCO tuning deck KLU took 15.5 s against 16.0 s, so it was not pursued | seconds |
| 3 | Scratch, the same deck with device bypass | Slower: stopped after 5 minutes, where the reference took 135 s | 300 s |
| 4 | Parts of a bench that need nothing from each other run at once in forked processes (`benches/parts.py`): the fit's monitor, pump, VCO table and start-up, then its filter, I/Q with comparator, and lag; the `model` bench's three cold starts; the `settle` bench's settling run and the model's ten cycles beside the transistors' chain passes and ten cycles; the `loop` bench's model step beside its chain passes. `stress` runs its four cases in four processes. `signoff sim` at tt on the working tree, two or three benches at once | Same figures as the CI run of 55eb682 in every bench (`model`: lock_time 12.663 us, phase_margin 56.93 deg, cal code 16; `settle`: settled 1, count_error 0, sign_ok 1, model_error_pct 24.08; `stress`: 1.9055, 1.9086 and 1.9111 V). Wall: `stress` three temperatures in 1.4 minutes together (about 3 minutes each before), `model` 4.2 minutes (fit 3.3 minutes) with the `loop` bench's fit beside it, `settle` 20.5 minutes beside the `loop` bench. A first `model` run read cal_fail 1 because the working tree's d_cosim library predated the calibration change of commit bb0e156; after `make cosim` its figures equal CI's. The CPU is the same as before; only the wall is shorter | fit 462 to 472 s; `model` 612 s; `settle` 1610 s |
| 5 | CI run of commit 64f1b95 (run 4's changes; `.ci/run` on a clean clone, empty HOME) | Exit 0, SIGNOFF OPEN, every figure as in the CI run of 55eb682, faults 3 of 3 caught. 4224 s of wall: spec runs 3383 s (2992 s before), faults 811 s (1006 s before, when one fault's patch did not apply). Slower: the parts at once raised the load to about 13 on 8 cores, and every run's CPU rose with it. The `loop` job started 7.1 minutes in (the `stress` jobs, four processes each, took as long as before), its fit took 3 minutes, its chain passes 8.5, and its locked run 40 minutes for 2255 s of CPU (1845 s in the CI run of 55eb682 and in a run beside two others); the fits took 587 to 888 s (454 to 728 s before). In the faults the `stress` conditions took 1.5 to 2.7 minutes and the `model` bench 6 to 8 minutes, where the machine had idle cores | CI |
| 6 | CI run of commit 0f343e7: a bench's parts run at once only when the bench runs at normal priority (the `loop` bench) or the last minute's load leaves cores idle, otherwise one after another; the VCO table's chains, the stress cases and the logic cases follow the same rule | Exit 0, SIGNOFF OPEN, every figure as before, faults 3 of 3 caught. 4549 s of wall, the slowest of the three: spec runs 3306 s, faults 1222 s. The `loop` job started 6.0 minutes in, its fit and chain passes took 10 minutes (11.5 and 12.3 before), but its locked run 39 minutes for 2338 s of CPU, with the machine at a load of about 8 and, from 05:44 to 06:07, two scratch runs at nice 19 beside it (loop run 40). In the faults the `model` bench at ff started while the `stress` and `logic` faults filled the machine, so it ran its parts one after another for 11 minutes after they had ended. The load average lags by a minute and is read once when the parts start, so it misjudges both ways. Neither this rule nor run 4's shortens CI: what would is less CPU (the fit's VCO table and start-up, the `settle` bench's chain passes) and a locked run that ends sooner | CI |
| 7 | CI run of commit 2311759 (`.ci/run` on a clean clone, empty HOME, 2026-12-23): the settle and loop benches fit the lock band alone, the loop's rows lead the locked limits, every configuration starts at once, the filter's C2 is 0.9 pF and a fourth planted fault (`lock_miss_rule`) runs the logic bench again | Exit 0, SIGNOFF OPEN, spec 29 of 44 with only pending rows unmet, faults 4 of 4 caught. 3348 s of wall: spec runs 2364 s, faults 962 s. The loop job ran from the start to 34.8 minutes (fit 156 s, chain passes 150 and 141 s, locked run of 130 cycles, bench 2149 s of CPU). Settle 1102 to 1445 s of CPU a corner (fit 171 to 254 s), model fit 437 to 662 s, logic fit 432 s. Other runs (at nice 19) may have shared the machine during it, which was not logged | CI |
| 8 | CI run of commit f2341ae (`.ci/run` on a clean clone, empty HOME, 2026-12-23, 15:44 to 16:32): the VCO table as stepped runs, start-ups that stop on their rule, the chain passes and the locked run from the first pass's end state, the locked run judged every four cycles, benches printing their CPU | Exit 0, SIGNOFF OPEN, spec 29 of 44 with only pending rows unmet, faults 4 of 4 caught. 2888 s of wall: spec runs 1922 s, faults 941 s. The loop job ran from 15:44:33 to 16:16:35 (32.0 minutes; fit 172 s, chain passes 150 and 100 s, locked run 1484 s of CPU; locked after the step, model_error_pct 29.75, power 26.692 mW). Every other spec job had ended by about 16:09. Faults, all four at once: `bank_drain_vdd` 455 s, `filter_c2_side` 852 s, `cal_chop_sense` 929 s, `lock_miss_rule` 931 s. Two other work trees were being read during the run; they were to start no simulation before 16:45, and the process list read at 16:08 held only the CI run's ngspice | 2888 s |
| 9 | CI run of commit 256d044 (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-23, 19:06 to 20:13); the code is that of f2341ae, the commits after it change docs, run records, one unit test and one test comment | Exit 0, SIGNOFF OPEN, spec 29 of 44 with only pending rows unmet, faults 4 of 4 caught, every figure in the sign-off table the same as in run 8. 4005 s of wall, over 60 minutes: spec runs 3089 s, faults 889 s. The loop job ran to 19:58:08, about 52 minutes, over its 40: its bench took 3132 s of CPU (1977 s in run 8; locked run 2544 s against 1484 s, 126 cycles against about 119). Every bench's CPU rose, by 6 to 58% (settle at tt 1234 s against 970, model fit at tt 480 s against 397, vco at tt 518 s against 468, logic 1002 s against 944). No other job of the project ran on the machine (no file under the other work trees' build folders changed during the run); the load from outside the project was not logged, so the cause of the slower run is not known | 4005 s |
| 10 | CI run of commit c5a4887 (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-23 23:58 to 2026-12-24 00:55): the repaired VCO tail, swing and amplitude loop with the `amp_step` bench, the pump matched by a replica with its recovery bench and fitted lag, the pump and lock detector rows at both supply ends, and block fits shared between benches through `build/fitstore/` | Exit 0, SIGNOFF OPEN, spec 35 of 53 with only pending rows unmet, faults 4 of 4 caught, 340 tests passed. 3370 s of wall: spec runs 2615 s, faults 728 s. The loop job ran from about 23:59:01 to 00:42:36 (43.6 minutes, over its 40): fit 159 s, chain passes 231, 117 and 121 s, locked run 1964 s of CPU for 127 cycles (1484 s for about 119 in run 8; the pump's replica branch and matching amplifier add devices to the whole deck), 2668 s in all; locked, model_error_pct 24.97, power 26.132 mW. The settle bench at tt took the lock band's fit first, so the loop measured its own, as designed. Every other spec job had ended by 00:29:08. The logic bench read the model bench's fit at tt (549 s of CPU against 944 s in run 8), and so did both logic faults (562 s each). Faults, all four at once from 00:42:37: `bank_drain_vdd` 645 s, `cal_chop_sense` 663 s, `lock_miss_rule` 662 s, `filter_c2_side` 727 s (its patched filter changes the fit's key, so it fits three corners anew). The machine's one-minute load was logged every minute (a loop outside the project reading /proc/loadavg and the three busiest processes): 8.0 to 8.6 through the spec runs with ngspice at the top, 1.0 from 00:35 while the loop ran alone, up to 22.9 as the faults started; nothing outside the project showed among the busiest processes | 3370 s |
| 11 | Session of 2026-12-24 on this session's machine (8 cores reported as AMD EPYC at 1996 MHz, steal under 0.1%): the code of c5a4887 (a work tree at 9b0db3b, docs only after c5a4887) run again by `signoff sim` at tt while the machine was otherwise quiet, beside a 60 ns scratch run of the whole transistor deck of this landing | `pump` one condition alone (27 C, 1.8 V): 39.3 s of CPU, and 37.5 to 47.4 s at the six conditions run at once, against 15 to 27 s a condition in the CI run of c5a4887 under full load. `stress` 333.1, 351.0 and 352.7 s a temperature against 129 to 141 s. The whole transistor deck of this landing at tt ran 30 ns in 136 s and 60 ns in 283 s of CPU alone (about 4.7 s a simulated ns against about 2.4 in the CI run of c5a4887), and the same deck with the old `vco_core` and `lock_det` swapped in took 148 to 156 s for 30 ns, so the circuit changes are not what costs the time. This machine runs the same code about twice as slowly as the one of run 10, so CI, whose longest job is the whole transistor loop, cannot end in 60 minutes here | about 1,500 s |
| 12 | CI run of commit 703c1db (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true bash .ci/run`, from 2026-12-24 06:31 on this session's machine): the repaired centre tap with presets from enable, every bench on its own fit, the settle bench's twin, the new lock detector and pump release, the RTL bench | Build and 390 tests passed. Read from the run folders at 08:03, before the sign-off's own table: `model` lock_time 13.030 / 13.043 / 12.873 us, phase_margin 52.59 / 48.01 / 52.93 deg, bandwidth 2.571 / 2.884 / 2.571 MHz, code 16 / 16 / 15 (fit 1229 / 1310 / 1190 s of CPU); `logic` 0 failures in 182 checks and 0 unknown outputs (2291 s, of which the fit 1256 s); `vco` fmin 4.527 / 4.397 / 4.679 GHz, fmax 5.402 / 5.288 / 5.537 GHz, overlap 88.2 / 55.0 / 119.7 MHz, centre tap -5.74 / -4.74 / -8.67 mV from its target, table 3.22 / 7.37 / -1.34 mV from the start-up's, both start-ups 1 (1468 / 1558 / 1325 s); `stress` 1.9030 to 1.9123 V (307 to 405 s a condition); every `pump` row as in pump runs 37, 39 and 40 (73 to 117 s a condition); every `lockdet` row as in lock detector runs 22, 24 and 25, phase_ok margin 2.960 to 3.070 ns (234 to 339 s a condition); `settle` at tt twin subtracted, drift 0.000, phase agreement 2.86%, model_error_pct 27.94, and at ff 0.000, 2.47% and 18.20, and at ss (read at 08:12) 0.000, 0.85% and 18.81. The `loop` job's fit took 562 s, its chain passes 549, 309 and 382 s of CPU, and its locked run began about 07:10, about 40 minutes in; its first pause is at 597 ns and it runs at about 6 CPU s a simulated ns under the load, so it meets its 115-minute time-out near the session's end and the planted faults would follow it past CI's 120 minutes. The loop job ended at about 08:27, locked, power 26.445 mW, pre_step_drift_ps -0.534, model_error_pct 23.44, phase_agreement_pct 14.08; the spec runs then read 46 of 65 items passed in 6858 s, with `loop_phase_agreement` the one failure not on the pending list (added to it afterwards). The planted faults were still to run when the session ended | not finished |
| 13 | Scratch, tt, 2026-12-24: the pre-step part of the CI run of 703c1db's locked run (its presets, case and netlist, stopped at 56 ns, one edge after the step), with the sign-off's ngspice init, four at once: every reference edge as in CI; every reference edge 9 ps later; 9 ps later with `vctrl_mon`'s ladder as three resistors; the same with KLU | As in CI, the phase error at the last five edges before the step reads -0.57 to -2.70 ps and its drift -0.534 ps a cycle, as the CI run printed. 9 ps later it reads -9.10 to -8.76 ps, drift +0.084 ps a cycle, so the walk is the loop moving to its static offset (note 900). The three-resistor ladder gives the same phase errors to 0.01 ps in 267 s of transient analysis against 334 s (the same deck with the string, beside it). KLU moved the errors by 0.06 ps and saved 2% more (262 s), so it is not taken | 262 to 334 s each |
| 14 | Scratch, tt: the settle bench's settling deck from the CI run of 703c1db stopped at 150 ns, with the 36-unit string and with the three-resistor ladder, at once | 103.7 s against 88.0 s of transient analysis; vctrl at the end equal within 0.5 uV, the feedback edges within 0.002 ps (note 901) | 96 to 111 s each |
| 15 | Scratch, tt, 27 C, 1.8 V: the lock detector bench's offset deck (phase detector, lock detector, pump and filter, feedback 0 and 20 ps late) at the loop's fitted lock point, 0.9261 V, on the netlist of 703c1db, through `transistor.lock_offset`; again with the bias cell's other outputs loaded by diode-connected nfets as in the settling deck | -5.72 ps both times, against about -7.8 ps on the whole deck (run 13, interpolated between 0 and 9 ps), so the offset deck leaves about 2 ps and a drift of about -0.14 ps a cycle at tt | about 60 s each |
| 16 | Scratch, tt, 27 C, 1.8 V, as run 15 on the netlist with the three-resistor ladder: the offset deck at a 4 ps step in place of 20 ps; the offset deck with 0.7 pF more on vctrl (the loaded vctrl's fitted C2, 1.609 pF, less the drawn 0.9 pF) | -5.66 ps at 4 ps, so the deck's step is not the difference; -6.46 ps with the capacitor, so the oscillator's load on vctrl carries part of it (note 900) | about 60 and 300 s |
| 17 | CI run of commit f18ed6b (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-24 18:27 to 20:36 on this machine): the reference at the static offset (note 900), the monitor's three-resistor ladder (note 901), the settling run's first pause at 96 cycles, the lock detector runs cut after their last edge, KLU in the pump decks, the stress cases judged every 5 ns, the filter fault listed first | Exit 0, SIGNOFF OPEN, spec 47 of 65 with only pending rows unmet, faults 4 of 4 caught, 396 tests passed. 7742 s of wall, over CI's 7200 s: spec runs 6288 s, faults 1396 s. The loop job ran from about 18:29 to 20:14: fit 524 s, chain passes 413, 331 and 326 s, its locked run from 18:56, locked at 129 cycles after the step as before, bench 6453 s of CPU (7022 s in run 12). `loop`: power 26.445 mW, pre_step_drift -0.146 ps, model_error_pct 27.16, phase_agreement_pct 8.95 (met). `settle`: static offsets -5.72 / -12.52 / -11.93 ps at tt / ss / ff, start drift -0.146 / -0.360 / +0.216 ps a cycle so every corner ran its twin, model_error_pct 27.68 / 18.83 / 18.75, phase agreement 2.97 / 0.63 / 2.77%, bench 3792 / 4752 / 3792 s (4541 / 5210 / 4377 s in run 12). The other benches ended at about 20:14 too, so the spec runs are bound by the machine's CPU as much as by the loop job | 7742 s |
| 18 | CI run of commit 24fa23a (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true bash .ci/run`, 2026-12-25 03:12 to 03:58 on 8 cores, load 1.8 at the start; no other job of the project ran during it): the fit and bench cuts of K3 (tank model of the VCO table, lock-band centres around the nearest band, the settling run's first pause at the lock window, the VCO table's inner controls at the range ends and in the lock bands, start-ups and stress judged every 5 ns from 80 ns on an 8 ps step, cold starts stopped at their events), the logic bench on the model's design values, the filter bench, and `.ci/run`'s record and guard | Exit 1: spec 47 of 66 items passed, and one row failed that is not pending, `vco_table_ctap` at ss, 20.07 mV against 10 (3.71 at tt). The lock bands' run at the centre pair stepped from band 6 to 14 and threw the centre tap 31 mV off (note 945). Faults 4 of 4 caught in 191 s of wall. Setup 5 s, build 7 s, tests 18 s (451 passed), sign-off 2682 s of wall, the whole run 2712 s and 15,982 s of CPU. Sign-off CPU from the benches' `cpu_s`: loop 2550 s, settle 1499 / 1721 / 1531 s (fit 213 / 234 / 238 s), model 437 / 457 / 440 s (fit 316 / 330 / 321 s), logic 544 s, logic_rtl 2 s, vco 407 / 437 / 384 s, stress 88 to 129 s a condition (935 s), vco_temp 65 to 106 s (496 s), amp_step 49 to 66 s (347 s), pump 35 to 45 s (727 s), lockdet 99 to 121 s (1966 s), filter 0.4 s a corner; spec 14,880 s, faults 906 s (the stress bench under `bank_drain_vdd` 901 s). Every spec job but the loop had ended by 03:46; the loop ran alone after that | 15,982 s |
| 19 | CI run of commit 8298c3f (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true taskset -c 2-7 bash .ci/run`, 2026-12-25 04:05 to 04:56, 6 cores, while run 20 used cores 0 and 1): run 18's code with the VCO table's stepped runs cut wherever they skip a band (note 945) | Exit 0, SIGNOFF OPEN, spec 48 of 66 items passed with only pending rows unmet, faults 4 of 4 caught in 496 s of wall, 452 tests passed. Setup 4 s, build 6 s, tests 17 s, sign-off 2982 s of wall, the whole run 3010 s and 15,619 s of CPU. `vco_table_ctap` 3.53 / 7.07 / -1.34 mV. Sign-off CPU from the benches' `cpu_s`: loop 2539 s (locked, 129 cycles after the step), settle 4548 s, model 1276 s, logic 565 s, logic_rtl 2 s, vco 1235 s, vco_temp 485 s, stress 979 s, amp_step 356 s, pump 646 s, lockdet 1911 s, filter 1 s; faults 887 s (stress under `bank_drain_vdd` 882 s); 15,430 s in all. Every figure is in the README's results | 15,619 s |
| 20 | Two-core run of commit 8298c3f (`git clone` beside the shared folder, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2026-12-25 04:05:57 to 05:51, while run 19 used the other six cores until 04:56) | Exit 1: the guard stopped the sign-off 105 minutes after the start, with `lockdet` at tt, 125 C still running (about 50 s into each of its two conditions), and printed them. Setup 4 s, build 8 s, tests 17 s (452 passed), the whole run 6310 s of wall and 12,439 s of CPU. Done by then: loop 2562 s, settle 4474 s, model 1261 s, logic 560 s, vco 1362 s, stress 934 s, pump 720 s, lockdet 445 s over 4 of its 18 conditions. Not started: the other 12 lockdet conditions, `vco_temp`, `amp_step`, `filter`, `logic_rtl` and the planted faults, about 3,300 s of CPU by run 19's figures, so the whole run would take about 130 minutes on two cores | 12,439 s |
| 21 | CI run of commit 681d57d (`git clone` to a folder with nothing beside it, `env -i` with the tools' PATH, the kit's variables and an empty HOME, `bash .ci/run`, 2026-12-25 17:25 to 18:32 on 8 cores; the load average at the start still held 12 from scratch runs that had ended): the divider bench and its rows, the wider hold pairs of `div2_iq`, the stress bench with each enable driven by its own kit cells and its path case, the enable capacitors in `div2_iq` and `iq_detector` | Exit 0, SIGNOFF OPEN with only pending rows unmet, spec 50 of 69, faults 4 of 4 caught (`bank_drain_vdd` 2.567 to 2.647 V). 4001 s of wall, 23,988 s of CPU in all, sign-off 23,705 s: loop 3793, settle 7070, model 1825, logic 745, vco 1577, vco_temp 538, stress 1487, divider 2121, amp_step 408, pump 836, lockdet 2078, faults 1224. `model_agreement` 28.67 / 13.89 / 19.78 at tt / ss / ff, `model_agreement_tt` 28.25; `lock` (signoff's comparison with the shared folder) was N/A because the clone had nothing beside it, and `signoff lock` was not run in that folder | 23,988 s |
