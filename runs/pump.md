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
