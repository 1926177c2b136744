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
once beside other benches.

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

## Session of 2026-12-24: phase_ok's timing and the clamp release (design review J3, J7)

The pump bench now runs `pump_dc.sp`, `pump_clamp.sp`, `pump_start.sp`, the new `pump_release.sp`
and `pump_step.sp`; the enable deck runs only in the fit. The release case holds the clamp from the
operating point with the phase detector in lock, lets it go 0.7 ns after a reference edge (where the
logic releases it) and runs 320 ns more at a 20 ps step. CPU is the bench's `cpu_s`, with three of our
conditions running at once beside the other branches' benches, and the release deck is most of it.

### pump

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 22 | The cell of commit bab2c66 with the release case (release 1.6 ns after a reference edge), ss, -40 C, 1.71 V | `rep` 233.2 mV below vctrl at the release; the trim gate thrown from 0.72 to 0.18 V; vctrl up 98.2 mV over about 120 ns and still 61 mV up at the end, `release_excursion_mv` 109.09 (drift -91.6 mV/us taken off). Other figures as run 21 | 84.2 s |
| 23 | Matching amplifier on `out` with its tails always on (M70, M71 removed), ss, -40 C, 1.71 V | `rep` -3.6 mV, excursion 15.93 mV, all of it a jump of 16 mV at the release that decays over about 50 ns; recovery 15.5 ns (21.9 before); clamp start 0.947 us (0.365 before) | 80.4 s |
| 24 | Scratch: the release deck of run 23 at a maximum step of 20, 40, 50 and 100 ps | excursion 15.93, 15.84, 15.91 and 92.63 mV; drift -5.3, +9.3, -2.6 and -323.9 mV/us | 47, 26, 33 and 13 s |
| 25 | Run 23 with `usw` and `dsw` held at idle under the clamp by transmission gates of 1 and 2 um, released a quarter period after a reference edge, 50 ps step | excursion 12.99 mV; `usw` still at 1.04 V at the release after the last pulse | 52.8 s |
| 26 | Gates of 4 and 8 um, released 0.7 ns after a reference edge | 13.37 mV | 44.1 s |
| 27 | Scratch: run 26 with the follower's boost tails never switched | 13.10 mV, so the boost is not the cause | 67.4 s |
| 28 | Scratch release runs with the clocks stopped (10 ps step, 60 ns, ss, -40 C, 1.71 V), charge into `out` | cell of run 26: -9.0 fC in the first 0.5 ns and +23.5 fC from 0.5 to 3 ns, while `dsw` rose to 1.10 V and fell back; gates held 0.3 ns longer (four inv_1): -8.3 and +22.7 fC; held about 2.6 ns (four inv_1 loaded by 60 fF): -8.4 and +10.2 fC (note 882) | about 13 s each |
| 29 | Gates on a `clamp_late` five clkdlybuf4s50_1 behind `clamp`, 50 ps step | ss, -40 C, 1.71 V: 9.45 mV; ff, 125 C, 1.71 V: 11.10 mV, where the same stopped-clock run took -17.8 fC from `out` in the first 0.5 ns | 70.8, 59.0 s |
| 30 | Two-step release: the follower's switch to `out`, `amp_in`'s switches, the ladder and the boost tails on `clamp_late` too | 50 ps step: 3.25 mV (ss, -40 C, 1.71 V) and 7.53 mV (ff, 125 C, 1.71 V), with a four-cycle pattern of about 1.7 mV on the samples at ff; 20 ps step at ff, 125 C, 1.71 V: 6.30 mV, smooth samples, drift +19.0 mV/us where 50 ps gave -13.3. Stopped-clock runs at ff, 125 C with five and ten delay cells: vctrl -5.9 and -3.2 mV 5 ns after the release | 108.8, 85.6 s; 103.6 s for the 20 ps rerun |
| 31 | The committed cell (commit 1f95972: eight delay cells, 20 ps step), tt at 1.71 and 1.89 V and -40, 27 and 125 C | every row met but `pump_idle_offset` (17.6 to 19.56 mV, as run 21); `pump_release_excursion` 4.20 to 5.96 mV | 136.5 to 182.3 s a condition |
| 32 | As 31 at ss | every row met but `pump_idle_offset` (15.53 to 17.57 mV); `pump_recovery` now met at ss (at most 15.5 ns, 21.9 in run 21); release 2.84 to 4.44 mV | 141.6 to 164.1 s |
| 33 | As 31 at ff | every row met but `pump_idle_offset` (17.95 to 29.0 mV); release 4.39 to 6.05 mV | 138.8 to 182.7 s |
| 34 | Scratch stopped-clock release runs of the committed cell (10 ps step, 60 ns) at tt, 27 C, 1.71 V, ff, -40 C, 1.89 V and ss, -40 C, 1.71 V | `clamp_late` falls 3.03, 2.07 and 3.61 ns after `clamp`; `clamp_b` reaches 90% after 0.84, 0.73 and 1.04 ns | about 15 s each |
| 35 | Scratch: `pump_step.sp` with vctrl held at 0.35 V and at vdd - 0.45 V in place of the centre, ss, -40 C, 1.71 V, on the committed cell and on the cell of commit bab2c66 | both cells the same: the idle node back after 28.3 ns at 0.35 V (`src_n` 28.3 ns) and 15.5 ns at the top (`src_p` 15.5 ns), so `pump_recovery` would miss at the window bottom there; the bench still reads it at the centre only | about 20 s each |

| Corner | Temp, C | vdd, V | Mismatch, % | Idle offset, mV | Recovery, ns | Clamp start, us | Release, mV | Drift, mV/us | Release without drift taken off, mV | rep less vctrl, mV | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.578 | 17.6 | 9.1 | 0.629 | 5.96 | 21.92 | 12.37 | -4.7 | 150.2 |
| tt | -40 | 1.89 | 0.668 | 17.88 | 9.1 | 0.33 | 5.01 | 17.83 | 10.24 | -6.3 | 136.5 |
| tt | 27 | 1.71 | 0.453 | 17.8 | 9.1 | 0.383 | 4.2 | 8.94 | 4.9 | -5.3 | 149.9 |
| tt | 27 | 1.89 | 0.498 | 18.31 | 9.1 | 0.405 | 5.29 | 6.52 | 5.26 | -7.2 | 182.3 |
| tt | 125 | 1.71 | 0.518 | 18.52 | 9.1 | 0.301 | 4.2 | -3.82 | 4.22 | -6.6 | 144.5 |
| tt | 125 | 1.89 | 0.528 | 19.56 | 9.1 | 0.303 | 5.36 | -6.84 | 5.38 | -8.8 | 141.5 |
| ss | -40 | 1.71 | 0.578 | 17.41 | 15.5 | 0.948 | 4.26 | -4.67 | 4.3 | -4.4 | 163.7 |
| ss | -40 | 1.89 | 0.661 | 17.57 | 9.1 | 0.254 | 3.2 | 4.39 | 4.16 | -5.8 | 164.1 |
| ss | 27 | 1.71 | 0.513 | 16.75 | 9.1 | 0.783 | 2.84 | -1.84 | 2.85 | -4.8 | 141.6 |
| ss | 27 | 1.89 | 0.547 | 17.2 | 9.1 | 0.449 | 4.44 | -4.81 | 4.46 | -6.6 | 156.6 |
| ss | 125 | 1.71 | 0.514 | 15.53 | 15.5 | 0.745 | 3.25 | -2.77 | 3.26 | -5.8 | 145.7 |
| ss | 125 | 1.89 | 0.515 | 16.91 | 15.5 | 0.346 | 4.41 | -10.13 | 6.05 | -8 | 160.6 |
| ff | -40 | 1.71 | 0.572 | 17.95 | 9.1 | 0.257 | 6.05 | 30.45 | 15.02 | -5.2 | 182.7 |
| ff | -40 | 1.89 | 0.66 | 18.21 | 9.1 | 0.286 | 5.39 | 18.99 | 8.92 | -7 | 161.6 |
| ff | 27 | 1.71 | 0.466 | 19.14 | 9.1 | 0.351 | 5.46 | 22.9 | 10.28 | -6 | 175.2 |
| ff | 27 | 1.89 | 0.528 | 19.95 | 9.1 | 0.348 | 5.88 | 8.25 | 5.84 | -8 | 179 |
| ff | 125 | 1.71 | 0.791 | 29 | 9.1 | 0.27 | 4.39 | 19.04 | 8.69 | -7.7 | 158.5 |
| ff | 125 | 1.89 | 0.932 | 28.8 | 9.1 | 0.272 | 4.72 | 9.77 | 4.68 | -9.9 | 138.8 |

Against run 21, `pump_mismatch` moved from 0.454 to 0.897% to 0.453 to 0.932%, `pump_idle_offset`
from 15.56 to 29.14 mV to 15.53 to 29.0 mV, and `clamp_start` from 0.365 to 0.621 us to 0.254 to
0.948 us (worst ss, -40 C, 1.71 V), all still on the same side of their limits. `pump_recovery` now
meets its row everywhere at the centre (9.1 to 15.5 ns, 21.9 ns at ss, -40 C, 1.71 V in run 21). At
the window ends it was read once, as a scratch run at ss, -40 C, 1.71 V (run 35).

### lockdet

The deck now holds `refdiv2` on the same reference with 50 fF on `clk_cfg`, and a ninth case
(`swing`) moves the feedback from 0 to 2 ns late and back every four cycles.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 15 | `phase_ok` on a falling-edge flop, tt, 27 C, 1.71 V, with the pump cell of commit bab2c66 | the bench stopped: the swing case read one change of `phase_ok`, because the measure took rising crossings only. Both edges are counted since | 117 s of wall |
| 16 | As 15, tt at 1.71 and 1.89 V and -40, 27 and 125 C (cells read at 03:56, before any change to `cp`) | every case right; `phase_ok_margin_ns` 3.005 to 3.055; `phase_ok` 207 to 249 ps after the falling reference edge, `clk_cfg` 336 to 412 ps after the rising one; static offsets as run 14 within 0.5 ps (-26.14 to -21.69 ps at 0.35 V) | 202.9 to 252.7 s a condition |
| 17 | As 16 at tt, 27 C, 1.8 V, for the model's delays | every case right; margin 3.036 ns; `phase_ok` 222.1 ps after the falling edge, `clk_cfg` 366.1 ps after the rising edge | 234.4 s |
| 18 | The committed cells (commits 43bd2ee and 1f95972), tt at 1.71 and 1.89 V and -40, 27 and 125 C | every case right; margin 3.005 to 3.055 ns; `static_phase_offset_low` still missed at all six (-26.70 to -22.45 ps, against -26.29 to -21.86 in run 14) | 340.6 to 391.0 s |
| 19 | As 18 at ss | every case right; margin 2.960 to 3.024 ns; `static_phase_offset_low` -24.37 to -16.56 ps (missed at five of six), centre and top met | 301.6 to 411.3 s |
| 20 | As 18 at ff | every case right; margin 3.041 to 3.070 ns; `static_phase_offset_low` -29.32 to -19.06 ps (missed at five of six), centre and top met | 312.9 to 384.0 s |
| 21 | Scratch: `lockdet_offset.sp` at 0.35 V, tt, -40 C, 1.71 V, on the cells of run 18 without the switch-node gates (M72 to M75) | static offset -26.13 ps against -26.70 ps with them and -26.29 ps in run 14, so at this condition the gates account for the whole move at the window bottom | 32.5 s |

| Corner | Temp, C | vdd, V | Cases | Margin to clk_cfg, ns | phase_ok after the falling edge, ns | clk_cfg after the rising edge, ns | Static offset at 0.35 V, ps | At the centre, ps | At the top, ps | Sample margin, ps | Reset pulse, ps | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | every case right | 3.0052 | 0.2485 | 0.4122 | -26.7 | -15.38 | 0.91 | 489.9 | 309 | 364.1 |
| tt | -40 | 1.89 | every case right | 3.046 | 0.2085 | 0.3416 | -25.04 | -13.12 | 1.47 | 310.3 | 262.3 | 358.3 |
| tt | 27 | 1.71 | every case right | 3.0167 | 0.2424 | 0.4011 | -22.45 | -8.27 | 6.67 | 457.5 | 320.3 | 340.6 |
| tt | 27 | 1.89 | every case right | 3.0501 | 0.2069 | 0.3397 | -25.43 | -6.71 | 3.61 | 315.4 | 273.5 | 374.5 |
| tt | 125 | 1.71 | every case right | 3.0286 | 0.2384 | 0.3931 | -23.09 | -2.74 | 6.96 | 433.4 | 332.2 | 357 |
| tt | 125 | 1.89 | every case right | 3.055 | 0.2087 | 0.3409 | -24.6 | -0.95 | 4.46 | 326.2 | 289.3 | 391 |
| ss | -40 | 1.71 | every case right | 2.9602 | 0.3164 | 0.517 | -16.56 | -2.91 | 18.94 | 516.8 | 390.8 | 411.3 |
| ss | -40 | 1.89 | every case right | 3.0162 | 0.2534 | 0.4114 | -23.75 | -7.32 | 11.61 | 320.8 | 324.1 | 374.2 |
| ss | 27 | 1.71 | every case right | 2.9741 | 0.3104 | 0.5042 | -20.42 | -4.99 | 15.34 | 477.3 | 398.4 | 346.7 |
| ss | 27 | 1.89 | every case right | 3.0168 | 0.2542 | 0.4146 | -21.94 | -1.81 | 11.9 | 321.1 | 336.1 | 368.6 |
| ss | 125 | 1.71 | every case right | 2.9901 | 0.3031 | 0.4901 | -24.37 | -3.93 | 9.07 | 440.9 | 413.3 | 301.6 |
| ss | 125 | 1.89 | every case right | 3.0238 | 0.2574 | 0.4171 | -24.02 | 0.44 | 7.49 | 327.6 | 356.4 | 309.8 |
| ff | -40 | 1.71 | every case right | 3.0414 | 0.2064 | 0.3445 | -23.33 | -15.6 | -0.92 | 442.8 | 244.9 | 363.2 |
| ff | -40 | 1.89 | every case right | 3.0681 | 0.1757 | 0.2911 | -19.06 | -10.6 | 0.09 | 291.1 | 205.8 | 384 |
| ff | 27 | 1.71 | every case right | 3.0443 | 0.2017 | 0.3405 | -23.85 | -11.13 | 0.42 | 421.2 | 250.5 | 312.9 |
| ff | 27 | 1.89 | every case right | 3.0699 | 0.1776 | 0.2944 | -20.08 | -5.48 | 0.55 | 298.7 | 214 | 314.6 |
| ff | 125 | 1.71 | every case right | 3.0439 | 0.2059 | 0.3491 | -29.32 | -8.49 | -0.69 | 395.3 | 258.2 | 355.7 |
| ff | 125 | 1.89 | every case right | 3.0649 | 0.1846 | 0.3095 | -25.72 | -5.34 | -0.76 | 298.3 | 226.5 | 345.2 |

`lockdet_phase_ok_margin` reads 2.960 to 3.070 ns over the 18 conditions, worst at ss, -40 C, 1.71 V.
Against run 14 the static offset moved by 0.4 to 1.1 ps towards negative at 0.35 V, so
`static_phase_offset_low` is now missed at 16 of 18 conditions (-29.32 to -16.56 ps, 15 of 18 and
-28.40 to -16.18 ps in run 14). The centre (-15.60 to +0.44 ps) and the top (-0.92 to +18.94 ps)
still meet their rows. The CPU figures carry a machine load of 7 to 10 on 8 cores.

## Session of 2026-12-24: a compact delay for clamp_late (design review J7)

The eight delay cells behind `clamp_late` gave way to an inv_1, an RC of a res_high_po (0.35 by
7.8 um) and a 10 by 10 um MIM, and an inv_1 (note 883). The release deck now also writes
`clamp_late`, and its delay is read from the bench's own run folders. CPU is the bench's `cpu_s`.
Our benches ran up to 24 ngspice processes at once because `signoff sim` starts every condition
unless given `-j`, so the machine's load stood at 8 to 31 on 8 cores and the CPU figures of runs
37, 39 and 40 carry that load. The lock detector runs from 24 on used `-j 2`.

### pump

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 36 | Scratch: the delay alone (kit inv_1 cells, 20 fF on each output, 0.1 ns edge on `clamp`), tt, ss and ff at 1.71 and 1.89 V and -40, 27 and 125 C. First `clamp` through a res_high_po 0.35 by 19.3 um into a 10 by 10 um MIM, then an inv_1 driving 0.35 by 9.7 um | `clamp_late` falls 3.43 to 7.80 ns after `clamp` with the RC on `clamp`, 2.20 to 4.65 ns with its own inverter in front. We took 7.8 um to bring tt, 27 C, 1.71 V near the chain's 3.03 ns | under 2 s each |
| 37 | The cell of commit 0db73ac with the release deck unchanged (336.4 ns, release two periods in), tt | every row met but `pump_idle_offset` (17.6 to 19.56 mV, as run 31); release 4.62 to 5.95 mV; `clamp_late` 2.53 to 3.18 ns after `clamp` | 123.1 to 133.2 s a condition |
| 38 | Scratch: the release deck of run 37 at tt, 27 C, 1.71 V alone, as run 37, cut to 318 ns, and cut to 311.6 ns with the release one period in | excursion 4.6222, 4.6222 and 4.6379 mV; drift 8.935, 8.935 and 8.935 mV/us; the last is kept | 66.6, 70.0 and 56.8 s |
| 39 | The cell of run 37 with the release deck of run 38, ss | every row met but `pump_idle_offset` (15.53 to 17.57 mV, as run 32); recovery 9.1 to 15.5 ns; release 3.29 to 4.65 mV; `clamp_late` 3.27 to 4.26 ns | 89.1 to 101.6 s |
| 40 | As 39 at ff (a first start was refused by signoff because run 39 held the run folder, so it ran with its own `--out`) | every row met but `pump_idle_offset` (17.95 to 29.0 mV, as run 33); release 5.48 to 6.43 mV; `clamp_late` 1.98 to 2.39 ns | 93.0 to 112.9 s |
| 41 | Scratch: the release deck of run 38 at tt, 125 C, 1.71 V on the committed cell, and on a copy with one more inv_1 after x4 so that `clamp_late` comes from an inverter with a sharp input | excursion 5.04 mV (delay 2.88 ns) and 5.64 mV (2.79 ns), so a sharper `clamp_late` edge does not win back the rise of run 37; the cell stays | 90.4, 80.2 s |

| Corner | Temp, C | vdd, V | Mismatch, % | Idle offset, mV | Recovery, ns | Clamp start, us | Release, mV | Drift, mV/us | Release without drift taken off, mV | rep less vctrl, mV | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 0.578 | 17.6 | 9.1 | 0.629 | 5.95 | 21.92 | 12.37 | -4.7 | 133.1 |
| tt | -40 | 1.89 | 0.668 | 17.88 | 9.1 | 0.325 | 5 | 17.83 | 10.23 | -6.3 | 133.2 |
| tt | 27 | 1.71 | 0.453 | 17.8 | 9.1 | 0.382 | 4.62 | 8.94 | 4.87 | -5.3 | 123.8 |
| tt | 27 | 1.89 | 0.498 | 18.31 | 9.1 | 0.404 | 5.64 | 6.52 | 5.61 | -7.2 | 125.1 |
| tt | 125 | 1.71 | 0.518 | 18.52 | 9.1 | 0.301 | 5.03 | -3.82 | 5.05 | -6.6 | 123.1 |
| tt | 125 | 1.89 | 0.528 | 19.56 | 9.1 | 0.303 | 5.76 | -6.84 | 5.79 | -8.8 | 123.3 |
| ss | -40 | 1.71 | 0.578 | 17.41 | 15.5 | 0.948 | 4.24 | -4.67 | 4.29 | -4.4 | 97.5 |
| ss | -40 | 1.89 | 0.661 | 17.57 | 9.1 | 0.257 | 3.7 | 4.39 | 4.14 | -5.9 | 101.6 |
| ss | 27 | 1.71 | 0.513 | 16.75 | 9.1 | 0.789 | 3.29 | -1.85 | 3.3 | -4.8 | 98.1 |
| ss | 27 | 1.89 | 0.547 | 17.2 | 9.1 | 0.442 | 4.65 | -4.81 | 4.67 | -6.6 | 98.9 |
| ss | 125 | 1.71 | 0.514 | 15.53 | 15.5 | 0.749 | 4.28 | -2.77 | 4.29 | -5.8 | 89.1 |
| ss | 125 | 1.89 | 0.515 | 16.9 | 15.5 | 0.345 | 4.33 | -10.14 | 6.07 | -8 | 94.2 |
| ff | -40 | 1.71 | 0.572 | 17.95 | 9.1 | 0.259 | 6.01 | 30.45 | 14.99 | -5.3 | 112.9 |
| ff | -40 | 1.89 | 0.66 | 18.21 | 9.1 | 0.285 | 5.5 | 18.99 | 8.89 | -7 | 109.1 |
| ff | 27 | 1.71 | 0.466 | 19.14 | 9.1 | 0.35 | 6.2 | 22.9 | 10.21 | -6 | 103 |
| ff | 27 | 1.89 | 0.528 | 19.95 | 9.1 | 0.348 | 6.43 | 8.25 | 6.4 | -8 | 99 |
| ff | 125 | 1.71 | 0.791 | 29 | 9.1 | 0.27 | 5.5 | 19.04 | 8.6 | -7.7 | 94.4 |
| ff | 125 | 1.89 | 0.932 | 28.8 | 9.1 | 0.269 | 5.48 | 9.77 | 5.44 | -9.9 | 93 |

Against runs 31 to 33, `pump_release_excursion` moved from 2.84 to 6.05 mV to 3.29 to 6.43 mV, worst
at ff, 27 C, 1.89 V. It rose by 0.11 to 1.11 mV at 13 conditions and moved by less than 0.1 mV at
the other five, four of them at -40 C. The rise is about as large at ss, where the delay grew, as at
ff, where it shrank, so the delay's length does not explain it.
Mismatch, idle offset, recovery and clamp start are the same as before to within the last digit.
The tt figures come from the deck before run 38's cut, and run 38 puts the cut's effect at 0.016 mV.
CPU fell from 136.5 to 182.7 s to 89.1 to 133.2 s a condition, still over the 20 s budget. Most of it
is the release deck, which is 300 ns at a 20 ps step by the row's definition.

### lockdet

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 22 | The cell of pump run 37, tt | every case right; margin 3.0052 to 3.055 ns; `static_phase_offset_low` -26.69 to -22.44 ps (missed at all six, as run 18), centre -15.38 to -0.95 ps and top 0.91 to 6.96 ps met | 295.4 to 321.7 s a condition, against 340.6 to 391.0 s in run 18 |
| 23 | As 22 at ss, started beside runs 22, 39 and 40 with every condition at once | stopped by us after about 3 minutes to bring the machine's load down from 31, no figures | about 18 s a condition when stopped |
| 24 | As 22 at ss, `-j 2` | every case right; margin 2.9602 to 3.0238 ns; `static_phase_offset_low` -24.37 to -16.55 ps (missed at five of six, as run 19), centre and top met | 213.8 to 331.8 s |
| 25 | As 22 at ff, `-j 2` | every case right; margin 3.0414 to 3.0699 ns; `static_phase_offset_low` -29.32 to -19.06 ps (missed at five of six, as run 20), centre and top met | 228.1 to 330.5 s |

| Corner | Temp, C | vdd, V | Cases | Margin to clk_cfg, ns | phase_ok after the falling edge, ns | clk_cfg after the rising edge, ns | Static offset at 0.35 V, ps | At the centre, ps | At the top, ps | Sample margin, ps | Reset pulse, ps | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | every case right | 3.0052 | 0.2485 | 0.4122 | -26.69 | -15.38 | 0.91 | 489.9 | 309 | 315.4 |
| tt | -40 | 1.89 | every case right | 3.046 | 0.2085 | 0.3416 | -25.04 | -13.12 | 1.47 | 310.3 | 262.3 | 321.7 |
| tt | 27 | 1.71 | every case right | 3.0167 | 0.2424 | 0.4011 | -22.44 | -8.26 | 6.68 | 457.5 | 320.3 | 311 |
| tt | 27 | 1.89 | every case right | 3.0501 | 0.2069 | 0.3397 | -25.43 | -6.71 | 3.61 | 315.4 | 273.5 | 306.5 |
| tt | 125 | 1.71 | every case right | 3.0286 | 0.2499 | 0.3931 | -23.09 | -2.74 | 6.96 | 433.4 | 332.2 | 300.6 |
| tt | 125 | 1.89 | every case right | 3.055 | 0.2087 | 0.3406 | -24.6 | -0.95 | 4.46 | 326.2 | 289.3 | 295.4 |
| ss | -40 | 1.71 | every case right | 2.9602 | 0.3164 | 0.517 | -16.55 | -2.91 | 18.94 | 516.8 | 390.8 | 331.8 |
| ss | -40 | 1.89 | every case right | 3.0162 | 0.2534 | 0.4114 | -23.74 | -7.32 | 11.61 | 320.8 | 324.1 | 322.9 |
| ss | 27 | 1.71 | every case right | 2.9741 | 0.3104 | 0.5042 | -20.42 | -4.99 | 15.34 | 477.3 | 398.4 | 274.8 |
| ss | 27 | 1.89 | every case right | 3.0168 | 0.2542 | 0.4146 | -21.94 | -1.81 | 11.9 | 321.1 | 336.1 | 298.8 |
| ss | 125 | 1.71 | every case right | 2.9901 | 0.3031 | 0.4901 | -24.37 | -3.92 | 9.07 | 440.9 | 413.3 | 213.8 |
| ss | 125 | 1.89 | every case right | 3.0238 | 0.2574 | 0.4171 | -24.02 | 0.44 | 7.5 | 327.6 | 356.4 | 225.8 |
| ff | -40 | 1.71 | every case right | 3.0414 | 0.2064 | 0.3445 | -23.32 | -15.6 | -0.91 | 442.8 | 244.9 | 327.8 |
| ff | -40 | 1.89 | every case right | 3.0681 | 0.1757 | 0.2911 | -19.06 | -10.6 | 0.09 | 291.1 | 205.8 | 330.5 |
| ff | 27 | 1.71 | every case right | 3.0443 | 0.2017 | 0.3405 | -23.85 | -11.13 | 0.42 | 421.2 | 250.5 | 280.6 |
| ff | 27 | 1.89 | every case right | 3.0699 | 0.1776 | 0.2944 | -20.08 | -5.48 | 0.56 | 298.7 | 214 | 303.5 |
| ff | 125 | 1.71 | every case right | 3.0439 | 0.2059 | 0.3491 | -29.32 | -8.49 | -0.69 | 395.3 | 258.2 | 236.1 |
| ff | 125 | 1.89 | every case right | 3.0649 | 0.1849 | 0.3092 | -25.72 | -5.34 | -0.76 | 298.3 | 226.5 | 228.1 |

Every lock detector figure matches runs 18 to 20 to within 0.01 ps, and the logic delays to within
0.3 ps (`lockdet_phase_ok_margin`
2.9602 to 3.0699 ns, `static_phase_offset` -15.60 to +0.44 ps, `static_phase_offset_top` -0.91 to
+18.94 ps, `static_phase_offset_low` -29.32 to -16.55 ps). CPU fell from 301.6 to 411.3 s to 213.8 to
331.8 s a condition, still far over the 60 s budget, so the delay cells were not the main part of it.

## Bench CPU, 2026-12-24

The lock detector and pump benches were cut in CPU without changing what they measure. Every figure
is compared with the same condition's figure in the CI run of 703c1db. The CPU is the bench's
`cpu_s`, taken beside the other benches on the machine (load 4.7 to 6.8 on 8 cores), so it moves by
several percent from run to run on its own. Scratch runs used the CI run's own set-up, cells and
ngspice init, in folders under /tmp.

### pump

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 42 | Scratch: the pump decks of 703c1db by hand at tt, 27 C, 1.89 V, each timed alone | user CPU `pump_dc.sp` 8.8 s, `pump_clamp.sp` 1.5 s, `pump_start.sp` 5.6 s, `pump_release.sp` 63.0 s (15588 time points at the 20 ps ceiling), `pump_step.sp` 13.1 s, and `pump_enable.sp`, which only the fit runs, 8.6 s | about 92 s for the bench's five decks |
| 43 | Scratch: the release deck of run 42 on KLU | excursion, drift, raw excursion and rep the same as in the CI run (5.6524 mV, 6.522 mV/us, 5.6257 mV, -7.2 mV), waves within 2.6 nV on the same time points | 44.8 s |
| 44 | `.option klu` in `pump_dc.sp`, `pump_clamp.sp`, `pump_start.sp`, `pump_release.sp` and `pump_step.sp` (commit 0524a14), tt, ss and ff with `-j 3` | every figure the same as in the CI run of 703c1db to the last printed digit at all 18 conditions: every row met but `pump_idle_offset` (15.53 to 29.0 mV, as in CI); release 3.29 to 6.43 mV, recovery 9.1 to 15.5 ns, clamp start 0.257 to 0.948 us | 56.1 to 88.5 s a condition, 1326.1 s in all |

| Corner | Temp, C | vdd, V | CPU in the CI run of 703c1db, s | CPU in run 44, s |
|---|---|---|---|---|
| tt | -40 | 1.71 | 106.9 | 83.6 |
| tt | -40 | 1.89 | 110.8 | 80.8 |
| tt | 27 | 1.71 | 89.6 | 88.5 |
| tt | 27 | 1.89 | 110.9 | 70.4 |
| tt | 125 | 1.71 | 108.9 | 73.6 |
| tt | 125 | 1.89 | 105.7 | 71.6 |
| ss | -40 | 1.71 | 73.2 | 74.0 |
| ss | -40 | 1.89 | 88.4 | 73.3 |
| ss | 27 | 1.71 | 102.4 | 79.5 |
| ss | 27 | 1.89 | 84.2 | 77.2 |
| ss | 125 | 1.71 | 116.3 | 83.6 |
| ss | 125 | 1.89 | 85.2 | 79.5 |
| ff | -40 | 1.71 | 105.3 | 68.9 |
| ff | -40 | 1.89 | 104.1 | 72.7 |
| ff | 27 | 1.71 | 96.9 | 66.3 |
| ff | 27 | 1.89 | 81.9 | 66.5 |
| ff | 125 | 1.71 | 79.0 | 56.1 |
| ff | 125 | 1.89 | 95.6 | 60.0 |

KLU solves the same time steps as Sparse 1.3 with less time in the factor and solve (lockdet run
28), and every pump figure matched at every condition, so no start state moved in the pump decks as
the lock detector's did (note 910). The CPU fell from 1745.3 to 1326.1 s
over the 18 conditions (24%), still three to four times the 20 s budget, because the release deck
is 300 ns at the 20 ps ceiling. `pump_enable.sp` was left on Sparse 1.3, because only the fit runs it.

### lockdet

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 26 | Scratch: `lockdet.sp` and `lockdet_offset.sp` of 703c1db at tt, 27 C, 1.89 V with `rusage` after each analysis, and one 0.2 ns transient for the operating point alone | every transient 2258 time points, each at the 20 ps ceiling with none rejected, 8039 Newton iterations, 19.3 to 19.7 s of analysis (offset deck 18.7 and 15.9 s). The operating point with its gmin stepping takes about 0.7 s and each `reset` about 0.8 s, so the time goes into the transient steps, most of it into the device load. The waves equal the CI run's exactly | about 20 s a transient |
| 27 | Scratch: the bench at tt, 27 C, 1.89 V with a step ceiling of 40, 80 and 160 ps in place of 20 ps | far outside the tolerance: at 40 ps `phase_ok_delay_ns` 0.2240 (0.2069 in CI), `charge_zero_fc` 1.76 (2.74), `static_offset_low_ps` -32.53 (-25.43); at 160 ps `phase_ok_lock_late` 0 and the bench stopped on a negative charge gain. The ceiling stays | 175.9 and 124.9 s, the 160 ps run stopped |
| 28 | Scratch: the lock case alone at tt, 27 C, 1.89 V on Sparse 1.3 and on KLU, side by side | the same 2258 points and 8039 iterations, waves within 7.3 nV, reset pulse and sample delays the same to 3e-22 s | 23.9 s Sparse, 20.9 s KLU |
| 29 | The CI run's waves of all 18 conditions read up to earlier stops, no ngspice | with `lockdet.sp` read to 42 ns and `lockdet_offset.sp` to 40.5 ns every figure is the same to the last bit at all 18. Read to 41.6 ns the sample delays and margin move by up to 4.1 fs at eight conditions, and read to 41 ns the last reset pulse is cut off at 13 | seconds |
| 30 | `lockdet.sp` at 42.4 ns and `lockdet_offset.sp` at 40.6 ns, both on KLU (commit 0524a14), tt, started without `-j` | `signoff sim` started all six conditions at once, stopped by us after about 20 s, no figures | none |
| 31 | As 30 with `-j 3` | at -40 and 27 C every figure as in the CI run to the last digit; at 125 C `phase_ok_changes` 8 where CI read 9 (1.71 V) and 7 (1.89 V), and `phase_ok_delay_ns` 0.2384 against 0.2499 at 1.71 V, because the lock detector's flops start from another operating point on KLU (note 910) | 212.6 to 250.3 s |
| 32 | `lockdet.sp` at 42.4 ns and `lockdet_offset.sp` at 40.6 ns on Sparse 1.3 as before (commit 4e674a2), tt, ss and ff with `-j 3` | every case right and every figure the same as in the CI run of 703c1db to the last printed digit at all 18 conditions (margin 2.9602 to 3.0699 ns, `static_phase_offset` -15.60 to +0.44 ps, `static_phase_offset_low` -29.32 to -16.55 ps, missed at 16 of 18 as in CI, top -0.91 to +18.94 ps, sample margin 291.1 to 516.8 ps) | 240.3 to 294.4 s, 4817.7 s in all |

| Corner | Temp, C | vdd, V | CPU in the CI run of 703c1db, s | CPU in run 32, s |
|---|---|---|---|---|
| tt | -40 | 1.71 | 261.3 | 256.0 |
| tt | -40 | 1.89 | 258.1 | 256.1 |
| tt | 27 | 1.71 | 234.7 | 245.3 |
| tt | 27 | 1.89 | 234.3 | 245.1 |
| tt | 125 | 1.71 | 251.6 | 240.3 |
| tt | 125 | 1.89 | 338.5 | 251.0 |
| ss | -40 | 1.71 | 315.7 | 268.3 |
| ss | -40 | 1.89 | 296.0 | 262.5 |
| ss | 27 | 1.71 | 279.1 | 294.4 |
| ss | 27 | 1.89 | 277.2 | 281.0 |
| ss | 125 | 1.71 | 280.4 | 277.0 |
| ss | 125 | 1.89 | 266.6 | 271.3 |
| ff | -40 | 1.71 | 304.5 | 264.9 |
| ff | -40 | 1.89 | 331.8 | 279.1 |
| ff | 27 | 1.71 | 275.8 | 279.1 |
| ff | 27 | 1.89 | 241.9 | 287.5 |
| ff | 125 | 1.71 | 259.7 | 282.9 |
| ff | 125 | 1.89 | 250.2 | 275.9 |

The shorter runs take 7.4% fewer time points (2128 in place of 2258 for each of the nine cases and
2038 for each of the six offset runs), and no figure moved. The CPU fell from 4957.4 to 4817.7 s over
the 18 conditions, which is within what the machine's load moves it by, so the bench stays about
four times over its 60 s budget. Its CPU is the transient steps at the 20 ps ceiling, about 8.5 ms
each, and run 27 shows that the figures follow that ceiling by far more than the tolerance. Note
that the static offsets move by several ps with the step ceiling (run 27 at 40 ps moved the centre
from -6.71 to -3.16 ps and the bottom from -25.43 to -32.53 ps), so a 20 ps step is not yet
converged for them.
