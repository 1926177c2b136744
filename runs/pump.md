# Pump and lock detector runs

Runs of the `pump` and `lockdet` benches (`signoff sim signoff/pll.toml pump --corner C [--at temp=T]`), schematics with junction areas and wire estimates, plus the scratch runs that chose the sizes. CPU is the bench's ngspice time as it prints it (`cpu_s`). The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C); `--at temp` keeps the corner's supply.

## pump

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | First-cut `cp`, ss | mismatch 6.63% (at 1.26 V: up 381.8, down 407.2 uA), idle node 106.9 mV off vctrl, clamp 0.802 V and 2.94 kOhm, enable 113 ns, vctrl kicked 671 mV by the enable under a settled clamp, clamp from cold 1.07 us | 8.3 s |
| 2 | First-cut `cp`, tt and ff | mismatch 4.67% and 5.33%, idle 86.7 and 99.1 mV | 8.2, 8.0 s |
| 3 | First-cut `cp`, tt, ss and ff at -40 and 125 C | mismatch 3.84 / 9.04% (tt), 3.07 / 6.63% (ss), 5.33 / 14.97% (ff); idle up to 144.8 mV (ff, 125 C). Misses the 10% at ff, 125 C (notes, pump switch headroom) | 6.6 to 8.3 s each |
| 4 | Scratch DC sweeps (`benches/pump_dc.sp` on edited copies of the cell, nine process and temperature pairs): switches 4x wider (pfet 40 um, nfet 16 um) | mismatch at most 5.6%, idle 144 mV at most | about 20 s for nine pairs |
| 5 | As 4, replica amplifier tails and pairs 3x | mismatch 5.6%, idle 72 mV at most; but the static offset at tt (pfd, cp, filter at 0.934 V, 50 ps edges) moved from -3.6 to -52.7 ps | 20 s, and 30 s for the offset |
| 6 | As 5, sink 20/2 (same W/L) or 20/1 in place of 10/1, or 9.8/1 to centre the down current | no better: 5.8%, 6.5%, 6.0% at worst, idle 65 to 95 mV | 20 s each |
| 7 | Switches 2x (pfet 20, nfet 8), tails 3x | mismatch 6.25% at ff, 125 C; static offset -19.0 ps at tt (50 ps edges) | 40 s |
| 8 | As 7, with every switch driver of `pfd` 2x, with only the up and dn_b drivers 2x, only dn 2x, or only up_b 2x | static offset +30.9, -46.5, +18.5 and +11.8 ps (50 ps edges); the last is kept | 20 s each |
| 9 | The committed cell (run 8, last), tt, ss, ff at their own temperatures | mismatch 4.11, 3.83, 5.34%; idle 45.9, 51.4, 44.7 mV; clamp 0.846, 0.805, 0.887 V and 1.36, 1.84, 0.91 kOhm; enable 114, 112, 114 ns; kick 585, 556, 603 mV, settled to 10 mV in 114, 114, 111 ns; clamp from cold 0.62, 0.87, 0.42 us | 7.5, 7.3, 8.6 s |
| 10 | The committed cell at -40 and 125 C | mismatch 3.99 / 4.93% (tt), 2.94 / 3.83% (ss), 5.34 / 6.26% (ff); idle at most 77.4 mV (ff, 125 C); enable at most 171 ns (ss, -40 C); clamp from cold at most 0.99 us (ss, -40 C) | 6.1 to 7.1 s each |
| 11 | Crossings of the committed cell: ff at 125 C and 1.71 V (`--at temp=125 --at vdd=1.71`) | mismatch 5.11%, idle 78.8 mV, clamp from cold 0.50 us | 7.6 s |
| 12 | Scratch DC sweeps of the crossings at 1.71 V: ss transistors with low resistors and capacitors, ff transistors with high ones, each at -40 and 125 C (`--at res=low` is read by signoff as a .param, so the run failed and these headers were written by hand) | mismatch 2.87 / 6.55% (ss, low passives), 4.00 / 4.32% (ff, high passives); idle at most 71.2 mV | 12 s for four |
| 13 | Scratch: the committed cell with the pump off (idle node against vctrl from the amplifier alone, tt), and with the amplifier loads 8/2 in place of 4/0.5 | the amplifier alone sits +21.9 mV off at 0.35 V and -11.7 mV at 1.35 V; longer loads take the worst idle offset from 45.9 to 42.9 mV (tt) and 77.3 to 71.8 mV (ff, 125 C), not kept | 3 s, 20 s |
| 14 | Scratch (`benches/pump.py` on edited copies of the cell, tt 27 C and ff 125 C): the up and down switches held off under the clamp by a series device after each (pfet 40/0.15 and nfet 16/0.15, or 80 and 32), with the idle branch kept on by a parallel device | mismatch 4.21% at tt; at ff, 125 C 8.54% (40/16) and 7.07% (80/32), against 6.26% without them, from the series device's drop at the window top | 8 to 10 s each |
| 15 | As 14 with a matching series device in the idle branch too (always on), at ff, 125 C | mismatch 8.44% (40/16) and 6.90% (80/32); 80/32 is kept (notes, pump switches under the clamp) | 10 s each |
| 16 | The committed cell with the switches held off under the clamp, tt at -40, 27 and 125 C | mismatch 3.71, 3.96, 5.15%; idle 38.8, 43.6, 59.7 mV; clamp 0.845 V, 1.41, 1.36, 1.31 kOhm; clamp from cold 0.626, 0.617, 0.630 us; enable 142, 114, 95 ns | 5.9, 5.2, 5.9 s |
| 17 | As 16 at ss and ff, each at -40, 27 and 125 C | every row met. ss: mismatch 2.58, 2.87, 3.92%; idle 37.0, 39.7, 50.5 mV; clamp from cold 0.986, 0.898, 0.865 us. ff: mismatch 5.04, 5.17, 6.90%; idle 41.5, 50.0, 78.7 mV; clamp from cold 0.424, 0.435, 0.468 us | 5 to 10 s each |

## lockdet

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | First deck, 2 ps time step, six cases, ss, first-cut lock detector | 267 s for six cases; the step is now 20 ps (46 s for the same six, same edges to 3 ps) | 267 s |
| 2 | First-cut lock detector, ss | fb 2 ns early read phase_ok high at every reference edge (notes, lock detector with far edges); the other cases right | 46 s |
| 3 | Two samplers, tt, ss, ff | every case right; sample 1.14, 1.50, 0.88 ns after the edge, 443, 529, 337 ps past the in-lock pulse; reset pulse 327, 457, 243 ps | 36 to 38 s |
| 4 | Run 3 with the committed pump, and the static offset at the window centre with 50 ps feedback edges | every case right; static offset +11.2, +14.0, +7.9 ps | 49 to 60 s |
| 5 | As 4 with the feedback edge at 90 ps, as the TSPC divider gives at tt | every case right; static offset +2.56, +3.35, +0.61 ps; sample margin 375, 439, 290 ps; reset pulse 298, 418, 210 ps | 46 to 53 s |
| 6 | As 5 at -40 and 125 C | every case right at all six; see below | 43 to 59 s each |
| 7 | As 5 with a case of the feedback stopped, tt, ss, ff | phase_ok low with the feedback stopped at all three; the other figures as run 5 | 56, 54, 65 s |
| 8 | Scratch static offset (`lockdet_offset.sp`, tt, 27 C) with the clamp's series devices of pump runs 14 and 15 | +22.3 ps (series 40/16 ahead of the switch), +15.4 (80/32 ahead), +18.2 and +14.8 (after the switch), +13.7 (series devices alone), +2.9 (parallel idle devices alone), -3.9 and -2.8 ps with the matching series device in the idle branch (40/16, 80/32), against +2.6 ps for the cell before | 25 to 50 s each |
| 9 | The committed cell with the switches held off under the clamp, tt at -40, 27 and 125 C | every case right; static offset -7.85, -2.76, -0.51 ps; sample 1.141, 1.142, 1.157 ns; margin 382, 375, 373 ps; reset pulse 284, 294, 309 ps | 53, 49, 47 s |
| 10 | Scratch: pfd, cp and filter at tt with the clamp on, the feedback 5% slow, 400 ns from the clamp level | vctrl 0.851 to 1.165 V (mean 0.993 V) over 100 to 400 ns with the cell before; 0.8435 to 0.8467 V (mean 0.8446 V) with the switches held off | 50 s each |
| 11 | As 9 at ss and ff, each at -40, 27 and 125 C | every case right at all six; static offset +0.63, -1.46, -3.53 ps (ss) and -5.26, -2.63, -4.17 ps (ff); sample margin 517, 476, 438 ps (ss) and 291, 298, 296 ps (ff); reset pulse 391, 399, 414 ps (ss) and 207, 214, 227 ps (ff) | 45 to 60 s each |

| Corner | Sample after the edge, ns | Margin past the in-lock pulse, ps | Reset pulse, ps | Static offset, ps |
|---|---|---|---|---|
| tt, -40 C | 1.141 | 381 | 288 | -0.61 |
| tt, 27 C | 1.142 | 375 | 298 | +2.56 |
| tt, 125 C | 1.157 | 373 | 312 | +4.02 |
| ss, -40 C | 1.573 | 516 | 396 | +9.42 |
| ss, 125 C | 1.499 | 439 | 418 | +3.35 |
| ff, -40 C | 0.875 | 290 | 210 | +0.61 |
| ff, 125 C | 0.937 | 296 | 230 | -1.15 |

## Static phase error analysis (scratch, tt, 0.934 V unless stated, pfd, cp and filter)

| Cell | Feedback edge | Static offset | Charge a cycle at zero offset |
|---|---|---|---|
| First cut | 20 ps | +6.5 ps | -2.64 fC |
| First cut | 50 ps | -3.6 ps | +1.46 fC |
| First cut | 88 ps | -12.4 ps | +4.83 fC |
| First cut | 100 ps | -13.8 ps | +5.38 fC |
| First cut | 200 ps | -30.7 ps | +11.86 fC |
| Committed | 50 ps | +11.8 ps | -4.78 fC |
| Committed | 88 ps | +3.1 ps | -1.28 fC |
| Committed, vctrl 0.35 V | 90 ps | -37.3 ps | +10.30 fC |
| Committed, vctrl 1.35 V | 90 ps | +18.3 ps | -7.24 fC |

The TSPC divider's output rises in 88, 106 and 76 ps (10 to 90%, tt, ss at 125 C, ff at -40 C) into the phase detector and lock detector, from a scratch run of tspc_div8 clocked at 1.25 GHz. Each of these runs took 14 to 16 s.

A scratch run of the first cut at 50 ps (14 s) read the switch gates: up_b low from 284 to 652 ps after the reference edge, dn high from 356 to 699 ps, up from 372 to 700 ps and dn_b low from 420 to 630 ps.

## Session of 2026-12-23: pump matched over the window (design review G5, H4, H5)

The pump's sink is now set by a replica branch and a matching amplifier (notes 850 to 852). The rows
of the `pump` and `lockdet` benches are held at 1.71 and 1.89 V as well as at -40, 27 and 125 C, so
each corner is six conditions; each was run as `signoff sim signoff/pll.toml BENCH --corner C --at
vdd=V`, which runs the three temperatures at once (three ngspice processes). The corner's own 1.8 V
(tt) was not run with the final cell. CPU is the bench's `cpu_s` with three conditions running at
once beside another helper's benches.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 18 | Scratch runs and `signoff sim` runs of the matching loop's versions, ff and tt at 1.71 V (the run folders were not kept) | the idle node sensed directly drove the trim to its end in the one-sided states; the replica with 40 uA tails and 4 pF on `rep` oscillated under the clamp (0.7 V on vctrl at about 60 ns) and rang after a 50 mV step (300 to 650 mV on the idle node); the follower with L 0.5 left +18 to -15 mV of its own offset (tt), L 1.5 about +-10 mV and L 2 about +-8 mV; with the follower at L 2 the idle node lagged a vctrl step by 10 to 25 ns until the pass switches from out were widened (note 851) | 10 to 35 s each |
| 19 | The cell of run 20 with 16 um up source units, tt, ss and ff at 1.71 and 1.89 V, and lockdet at tt, 1.71 V (stopped there) | every pump row met but `pump_idle_offset` at ff, 125 C, 1.89 V: 10.47 mV (9.56 mV at 1.71 V). Static offset at tt, 1.71 V: -11.8 to -8.3 ps at 0.35 V, -13.4 to -4.9 at the centre, -12.7 to -10.8 at the top. Up switches twice as wide had given -22.0 ps at the top (tt, 125 C, 1.71 V), so they were taken back | pump 18 to 34 s, lockdet 102 to 109 s a condition |
| 19b | Scratch DC sweeps of the idle state and `lockdet_offset.sp` at the window top, on edited copies of the cell: up source units 24 and 32 um wide | idle offset at 1.44 V (ff, 125 C, 1.89 V) -10.5, -9.5 and -9.3 mV for 16, 24 and 32 um; static offset at the top -10.8, -6.2 and -3.0 ps (tt, 125 C, 1.71 V) and -15.0, -11.8 and -9.5 ps (ff, 125 C, 1.89 V). 32 um is kept | 5 s a sweep, about 25 s an offset pair |
| 20 | The cell of commit 81fb15c (follower at L 2 um, note 850), tt, ss and ff, each at 1.71 and 1.89 V and at -40, 27 and 125 C | every row met (table below): mismatch at most 0.774%, idle offset at most 9.27 mV (ff, 125 C, 1.89 V), recovery 2.7 or 9.1 ns, clamp from cold at most 0.94 us (ss, -40 C, 1.71 V). Enable of the down current 290 to 497 ns, from the trim filter (note 851) | 17.3 to 30.2 s a condition, over the 20 s budget; 25 to 31 s of wall for three conditions |

| Corner | Temp, C | vdd, V | Mismatch, % | Idle offset, mV | Recovery, ns | Clamp start, us | Enable, ns | Lag, ns | Share, fF | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.559 | 6.9 | 9.1 | 0.255 | 373.27 | 7.331 | -362.17 | 25.1 |
| tt | 27 | 1.71 | 0.402 | 6.7 | 9.1 | 0.392 | 418.27 | 6 | -679.09 | 21.2 |
| tt | 125 | 1.71 | 0.653 | 7.76 | 9.1 | 0.401 | 320.47 | 6 | -627.83 | 23.6 |
| tt | -40 | 1.89 | 0.653 | 7.31 | 2.7 | 0.456 | 366.27 | 6 | -465.19 | 25.7 |
| tt | 27 | 1.89 | 0.435 | 7.1 | 9.1 | 0.409 | 410.67 | 6 | -483.13 | 22.4 |
| tt | 125 | 1.89 | 0.457 | 8.41 | 9.1 | 0.396 | 317.07 | 6 | -469.88 | 22.1 |
| ss | -40 | 1.71 | 0.658 | 7.91 | 9.1 | 0.94 | 450.87 | 6 | 345.05 | 23.6 |
| ss | 27 | 1.71 | 0.499 | 7.35 | 9.1 | 0.245 | 497.27 | 8.958 | -267.57 | 22.1 |
| ss | 125 | 1.71 | 0.477 | 7.65 | 9.1 | 0.449 | 382.87 | 6 | -646.54 | 18.8 |
| ss | -40 | 1.89 | 0.774 | 8.33 | 9.1 | 0.523 | 442.27 | 6 | -508.97 | 27.3 |
| ss | 27 | 1.89 | 0.533 | 7.61 | 9.1 | 0.478 | 489.07 | 6 | -554.8 | 25.2 |
| ss | 125 | 1.89 | 0.464 | 8.07 | 9.1 | 0.463 | 378.67 | 6 | -528.9 | 21.5 |
| ff | -40 | 1.71 | 0.498 | 6.4 | 9.1 | 0.373 | 295.47 | 6 | -650.36 | 24.1 |
| ff | 27 | 1.71 | 0.389 | 6.82 | 9.1 | 0.34 | 332.47 | 6 | -633.68 | 18 |
| ff | 125 | 1.71 | 0.736 | 8.25 | 9.1 | 0.328 | 295.07 | 6 | -576.67 | 17.3 |
| ff | -40 | 1.89 | 0.563 | 6.81 | 2.7 | 0.377 | 290.27 | 6 | -313.3 | 30.2 |
| ff | 27 | 1.89 | 0.43 | 7.46 | 2.7 | 0.34 | 326.27 | 6 | -377.43 | 23.5 |
| ff | 125 | 1.89 | 0.407 | 9.27 | 9.1 | 0.317 | 291.27 | 6 | -425.86 | 20.2 |

Recovery is read at the samples half a nanosecond before each reference edge, 2.7, 9.1, 15.5 ns and
so on after the step, so 9.1 ns means the second sample. Lag and share are the fitted pump's
parameters from the same run (note 852); at ss, -40 C, 1.71 V the charge after the step has the
other sign from the rest.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 21 | The committed cell (commit bab2c66): follower back at L 0.5 um with its 1 and 2 um pass switches and 0.8 pF, matching pair inputs 2 and 4 um, because the L 2 follower broke the loop filter's fit (settle runs 1 and 2 below, note 850). tt, ss and ff, each at 1.71 and 1.89 V and at -40, 27 and 125 C | `pump_mismatch` and `clamp_start` met everywhere (mismatch 0.454 to 0.897%, clamp from cold 0.365 to 0.621 us). `pump_idle_offset` missed at every condition: 15.56 to 29.14 mV (worst ff, 125 C, 1.71 V). `pump_recovery` missed at ss, -40 C, 1.71 V (21.9 ns, idle node); 9.1 to 15.5 ns elsewhere. Enable 284 to 496 ns | 16.7 to 28.0 s a condition, over the 20 s budget |

| Corner | Temp, C | vdd, V | Mismatch, % | Idle offset, mV | Recovery, ns | Clamp start, us | Enable, ns | Lag, ns | Share, fF | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.578 | 17.6 | 9.1 | 0.487 | 366.27 | 6 | 154.06 | 24.5 |
| tt | 27 | 1.71 | 0.454 | 17.8 | 9.1 | 0.478 | 416.47 | 6 | 115.77 | 20.9 |
| tt | 125 | 1.71 | 0.522 | 18.58 | 9.1 | 0.478 | 314.27 | 6 | 187.41 | 16.7 |
| tt | -40 | 1.89 | 0.668 | 17.89 | 9.1 | 0.532 | 359.47 | 6 | 114.01 | 22.1 |
| tt | 27 | 1.89 | 0.5 | 18.32 | 9.1 | 0.487 | 408.67 | 6 | 133.67 | 21.6 |
| tt | 125 | 1.89 | 0.533 | 19.6 | 9.1 | 0.472 | 311.87 | 6 | 217.05 | 20.6 |
| ss | -40 | 1.71 | 0.578 | 17.41 | 21.9 | 0.365 | 443.47 | 7.331 | 213.51 | 23.2 |
| ss | 27 | 1.71 | 0.514 | 16.75 | 15.5 | 0.524 | 495.67 | 6 | 195.25 | 20.5 |
| ss | 125 | 1.71 | 0.516 | 15.56 | 15.5 | 0.555 | 372.27 | 6.632 | 198.58 | 16.8 |
| ss | -40 | 1.89 | 0.661 | 17.57 | 9.1 | 0.621 | 435.67 | 6 | 175.5 | 21.4 |
| ss | 27 | 1.89 | 0.548 | 17.21 | 9.1 | 0.571 | 487.07 | 6 | 163.05 | 20.2 |
| ss | 125 | 1.89 | 0.517 | 16.92 | 15.5 | 0.561 | 369.67 | 6 | 256.39 | 17.3 |
| ff | -40 | 1.71 | 0.574 | 17.95 | 9.1 | 0.436 | 289.07 | 6 | 71.34 | 28 |
| ff | 27 | 1.71 | 0.469 | 19.15 | 9.1 | 0.405 | 330.87 | 6 | 71.41 | 21.1 |
| ff | 125 | 1.71 | 0.771 | 29.14 | 9.1 | 0.389 | 297.27 | 6 | 142.48 | 22.9 |
| ff | -40 | 1.89 | 0.663 | 18.21 | 9.1 | 0.435 | 283.67 | 6 | 75.39 | 26 |
| ff | 27 | 1.89 | 0.532 | 19.96 | 9.1 | 0.4 | 324.47 | 6 | 103.69 | 19.6 |
| ff | 125 | 1.89 | 0.897 | 28.93 | 9.1 | 0.378 | 293.67 | 6 | 160.47 | 19 |

## lockdet, session of 2026-12-23

Static offsets are at 0.35 V, the window centre ((vdd - 0.1) / 2) and vdd - 0.45 V, each from two
45 ns runs of `lockdet_offset.sp` (zero and 20 ps late feedback).

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 12 | The cell of pump run 19 (16 um up source units), tt at 1.71 V | every case right; static offset -11.8 / -13.4 / -12.7 ps (-40 C), -9.7 / -7.8 / -10.3 (27 C), -8.3 / -4.9 / -10.8 (125 C) at the bottom, centre and top | 102 to 109 s a condition |
| 13 | The cell of commit 81fb15c (follower at L 2 um), tt, ss and ff, each at 1.71 and 1.89 V and at -40, 27 and 125 C | every row met (table below): static offset between -14.62 and +10.47 ps over the three points, sample margin at least 290.9 ps | 77.8 to 105.9 s a condition, over the 60 s budget; 87 to 107 s of wall for three conditions |

| Corner | Temp, C | vdd, V | Cases | Static offset at 0.35 V, ps | At the centre, ps | At the top, ps | Sample margin, ps | Reset pulse, ps | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | every case right | -13.12 | -14.42 | -5.06 | 490 | 309.2 | 99.8 |
| tt | 27 | 1.71 | every case right | -10.6 | -7.7 | -1.93 | 457.6 | 320.5 | 104.5 |
| tt | 125 | 1.71 | every case right | -8.47 | -2.9 | -2.99 | 433.6 | 332.4 | 92.2 |
| tt | -40 | 1.89 | every case right | -9.17 | -11.8 | -4.85 | 310.4 | 262.4 | 100.3 |
| tt | 27 | 1.89 | every case right | -11.96 | -6.44 | -5.2 | 315.7 | 273.5 | 93.3 |
| tt | 125 | 1.89 | every case right | -9.5 | -1.48 | -5.85 | 326.4 | 289.4 | 95.1 |
| ss | -40 | 1.71 | every case right | -0.05 | -1.5 | 10.47 | 517.1 | 390.6 | 92.4 |
| ss | 27 | 1.71 | every case right | -6.04 | -4.18 | 5 | 477.5 | 398.4 | 96.3 |
| ss | 125 | 1.71 | every case right | -10.91 | -4 | -3.5 | 441 | 413.4 | 90.7 |
| ss | -40 | 1.89 | every case right | -6.02 | -6.27 | 3.72 | 320.9 | 324.4 | 85.7 |
| ss | 27 | 1.89 | every case right | -6.4 | -1.33 | 1.89 | 321.4 | 336.1 | 81.7 |
| ss | 125 | 1.89 | every case right | -9.54 | -0.11 | -4.83 | 327.7 | 356.5 | 77.8 |
| ff | -40 | 1.71 | every case right | -12.41 | -14.62 | -6.48 | 442.9 | 244.9 | 87.9 |
| ff | 27 | 1.71 | every case right | -13.52 | -10.75 | -6.95 | 421.3 | 250.6 | 87.5 |
| ff | 125 | 1.71 | every case right | -11.78 | -8.5 | -8.51 | 395.5 | 258.4 | 80 |
| ff | -40 | 1.89 | every case right | -7.57 | -9.69 | -5.58 | 290.9 | 206.9 | 105.9 |
| ff | 27 | 1.89 | every case right | -9.89 | -5.54 | -7.52 | 298.9 | 214 | 100.9 |
| ff | 125 | 1.89 | every case right | -10.15 | -5.59 | -8.65 | 298.5 | 226.7 | 93.4 |

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 14 | The committed cell (commit bab2c66, pump run 21), tt, ss and ff, each at 1.71 and 1.89 V and at -40, 27 and 125 C | every phase_ok case right, sample margin at least 290.9 ps, static offset at the centre -15.21 to +0.67 ps and at the top -1.06 to +19.78 ps, met. `static_phase_offset_low` missed at 15 of 18 conditions: -28.40 to -16.18 ps at 0.35 V, where the follower puts the idle node about 18 mV above vctrl | 76.3 to 99.8 s a condition, over the 60 s budget |

| Corner | Temp, C | vdd, V | Cases | Static offset at 0.35 V, ps | At the centre, ps | At the top, ps | Sample margin, ps | Reset pulse, ps | CPU, s |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | every case right | -26.29 | -14.97 | 2.09 | 490 | 309.2 | 99.8 |
| tt | 27 | 1.71 | every case right | -21.86 | -7.94 | 6.87 | 457.6 | 320.5 | 94.5 |
| tt | 125 | 1.71 | every case right | -22.09 | -2.57 | 6.48 | 433.6 | 332.3 | 96.4 |
| tt | -40 | 1.89 | every case right | -24.55 | -12.52 | 2.98 | 310.4 | 262.3 | 90.6 |
| tt | 27 | 1.89 | every case right | -24.74 | -6.42 | 4.12 | 315.7 | 273.4 | 80.6 |
| tt | 125 | 1.89 | every case right | -23.59 | -0.82 | 4.16 | 326.4 | 289.3 | 85 |
| ss | -40 | 1.71 | every case right | -16.18 | -2.53 | 19.78 | 517.1 | 390.6 | 81.7 |
| ss | 27 | 1.71 | every case right | -19.73 | -4.47 | 15.32 | 477.5 | 398.4 | 79.4 |
| ss | 125 | 1.71 | every case right | -23.24 | -3.66 | 8.3 | 441 | 413.3 | 77.2 |
| ss | -40 | 1.89 | every case right | -23.24 | -6.8 | 13.18 | 320.9 | 324.4 | 79.7 |
| ss | 27 | 1.89 | every case right | -21.16 | -1.43 | 12.32 | 321.4 | 336.1 | 78.8 |
| ss | 125 | 1.89 | every case right | -22.9 | 0.67 | 7.13 | 327.7 | 356.5 | 76.3 |
| ff | -40 | 1.71 | every case right | -22.98 | -15.21 | -0.05 | 442.9 | 244.9 | 84 |
| ff | 27 | 1.71 | every case right | -23.28 | -10.9 | 0.61 | 421.3 | 250.6 | 81.2 |
| ff | 125 | 1.71 | every case right | -28.4 | -8.4 | -1.03 | 395.5 | 258.2 | 78.9 |
| ff | -40 | 1.89 | every case right | -18.67 | -10.25 | 1.22 | 290.9 | 206.8 | 88.6 |
| ff | 27 | 1.89 | every case right | -19.47 | -5.33 | 0.87 | 298.9 | 214 | 83.5 |
| ff | 125 | 1.89 | every case right | -24.84 | -5.29 | -1.06 | 298.5 | 226.6 | 85.8 |

## settle, session of 2026-12-23

`signoff sim signoff/pll.toml settle --corner tt` (schematic, the model fitted at tt with the pump's
new lag and share), one at a time with nothing else of ours running.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Commit 81fb15c (follower at L 2 um) with the replica's 2 pF tied to out | the fit stopped: the filter model misses the sweep by 23.9% (limit 5%), so no settle row was measured | 115 s of wall |
| 2 | As 1 with the 2 pF tied to ground | the same, 24.2%. Scratch AC runs of `fit_filter.sp` on edited copies put it on the follower's input gates (table in note 850) | 102 s of wall |
| 3 | The committed cell (commit bab2c66, pump run 21) | the fit passed (fit_cp_lag 6 ns, fit_cp_share 116 fF, idle offset 18.1 / 2.1 / -14.3 mV at the window's three points). settled 1 (416 ns, -5.81 ps, 0.777 ps peak to peak), count_error 0, sign_ok 1; ten cycles: error -1.26 ps before the step, 96.74 ps at it, 28.44 ps ten cycles on, vctrl up 54.05 mV against the model's 43.85 mV, so model_error_pct 25.82 (limit 20; 29.45 in the CI run of f2341ae). `model_agreement` still missed | fit 209.8 s (pump and lock detector 28.8, VCO 117.5, lag 62.2), chain passes 198.8 and 121.8 s, ten cycles 275.5 s, settling run 245.3 s; bench 1118.6 s, 779 s of wall |
