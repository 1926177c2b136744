# Sign-off table, CI run of commit c5a4887 (2026-12-24)

Generated: copied unchanged from `build/signoff/pll/spec/table.md`, which `signoff run signoff/pll.toml` wrote in the CI run (`.ci/run`, empty HOME) on a clean clone of commit c5a4887 on 2026-12-24. Verdict of that run: SIGNOFF OPEN (spec 35 of 53 items passed in 2615 s, goals 0 of 1, lock 2 of 2, faults 4 of 4 in 728 s); `.ci/run` exited with 0 after 3370 s of wall. Every measured figure is from the schematic (no layout is extracted); the lock time, phase margin and bandwidth rows are the model fitted at each corner to the schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole transistor loop reaches and holds lock from preset codes with a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the whole transistor loop, phase step response | at most 20 | 24.97 | % | tt | 24.97 | 24.97 | missed on the schematic |
| Analog power of the locked loop at typical | at most 36 | 26.132 | mW | tt | 26.132 | 26.132 | met on the schematic |
| Settling run, behavioural VCO and dividers fitted at the corner, settles from preset codes with a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Ten reference cycles on transistors started in lock give the right count | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ten reference cycles on transistors give a correction of the right sign | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the phase step response | at most 20 | 27.47 | % | ff | 17.1 | 27.47 | missed on the schematic |
| Self-checking logic bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| I/Q phase error after trim, detector offset included | at most 1.5 |  | deg |  |  |  | not measured |
| I/Q phase error after trim, with mismatch | at most 1.5 |  | deg |  |  |  | not measured |
| I/Q phase error after trim, stretch | at most 1 |  | deg |  |  |  | not measured (stretch) |
| I/Q phase error after trim, mean plus three sigma | at most 1.5 |  | deg |  |  |  | not measured (stretch) |
| I/Q phase error before trim, reported | no limit |  | deg |  |  |  | not measured (stretch) |
| I duty cycle, untrimmed | at least 48, at most 52 |  | % |  |  |  | not measured |
| I duty cycle, untrimmed, with mismatch | at least 48, at most 52 |  | % |  |  |  | not measured |
| Largest I/Q trim step between adjacent codes | at most 0.5 |  | deg |  |  |  | not measured |
| Smaller of the two trim reaches either side of the mid code | at least 6 |  | deg |  |  |  | not measured |
| Lock from reset, band search included (model) | at most 20 | 12.82 | us | ss | 12.663 | 12.82 | met on the schematic |
| Loop phase margin, worst band (model) | at least 45 | 49.23 | deg | ss | 49.23 | 52.9 | met on the schematic |
| Loop bandwidth, each band (model) | at least 2, at most 4.5 | 2.131 | MHz | ff | 2.131 | 2.994 | met on the schematic (stretch) |
| VCO lowest frequency, highest band, control at the window's low end | at most 4.9 | 4.6859 | GHz | ff | 4.3868 | 4.6859 | met on the schematic |
| VCO highest frequency, lowest band, control at the window's high end | at least 5.1 | 5.2801 | GHz | ss | 5.2801 | 5.5596 | met on the schematic |
| Smallest overlap of two adjacent bands | at least 10 | 54.623 | MHz | ss | 54.623 | 126.58 | met on the schematic |
| Largest voltage across any two terminals of any device, at 1.89 V supply, at both ends of the temperature range and at room temperature | at most 1.95 | 1.9123 | V | ff temp=27 vdd=1.89 | 1.903 | 1.9123 | met on the schematic |
| Integrated jitter on I, 10 kHz to 50 MHz (model estimate) | at most 1.5 |  | ps |  |  |  | not measured |
| Integrated jitter on I, stretch (model estimate) | at most 1.1 |  | ps |  |  |  | not measured (stretch) |
| Closed-loop phase noise on I at 1 MHz offset (model estimate) | no limit |  | dBc/Hz |  |  |  | not measured (stretch) |
| Phase noise gain of the tapped tank over an untapped one at equal current (Rael-Abidi and Leeson) | at least 3 |  | dB |  |  |  | not measured (stretch) |
| Reference spur, PFD and pump bench with the VCO gain | at most -42 |  | dBc |  |  |  | not measured |
| Reference spur with mismatch | at most -42 |  | dBc |  |  |  | not measured |
| Peak-to-peak jitter on I from 20 mV peak-to-peak supply ripple at 20 MHz | at most 2 |  | ps |  |  |  | not measured |
| Routing and DRC violations of the logic's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic power at typical, from the flow | at most 2 |  | mW |  |  |  | not measured (stretch) |
| Pump up and down currents, the larger over the smaller less one, over 0.35 V to vdd - 0.45 V | at most 10 | 0.897 | % | ff temp=125 vdd=1.89 | 0.454 | 0.897 | met on the schematic |
| Pump idle node's largest offset from vctrl over the window | at most 10 | 29.14 | mV | ff temp=125 vdd=1.71 | 15.56 | 29.14 | missed on the schematic |
| Pump idle and source nodes back within a tenth of a 50 mV vctrl step, in lock at the window centre (three reference periods) | at most 19.2 | 21.9 | ns | ss temp=-40 vdd=1.71 | 9.1 | 21.9 | missed on the schematic |
| Bias, pump and clamp enabled together until vctrl is within 10 mV of the clamp level (BIAS lasts 1.50 us) | at most 1.2 | 0.621 | us | ss temp=-40 vdd=1.89 | 0.365 | 0.621 | met on the schematic |
| Lock detector reads phase_ok, in lock | at least 1 | 1 |  | tt temp=-40 vdd=1.71 | 1 | 1 | met on the schematic |
| Lock detector reads phase_ok, in lock, feedback 50 ps early | at least 1 | 1 |  | tt temp=-40 vdd=1.71 | 1 | 1 | met on the schematic |
| Lock detector reads phase_ok, in lock, feedback 50 ps late | at least 1 | 1 |  | tt temp=-40 vdd=1.71 | 1 | 1 | met on the schematic |
| Lock detector reads no phase_ok, feedback 1 ns early | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 2 ns early | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 1 ns late | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 2 ns late | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback stopped | at most 0 | 0 |  | tt temp=-40 vdd=1.71 | 0 | 0 | met on the schematic |
| Lock detector's sample after the end of the in-lock pump pulse | at least 100 | 290.9 | ps | ff temp=-40 vdd=1.89 | 290.9 | 517.1 | met on the schematic |
| Static phase offset of the phase detector and pump at the window centre | at least -20, at most 20 | -15.21 | ps | ff temp=-40 vdd=1.71 | -15.21 | 0.67 | met on the schematic |
| Static phase offset of the phase detector and pump at the window bottom, 0.35 V | at least -20, at most 20 | -28.4 | ps | ff temp=125 vdd=1.71 | -28.4 | -16.18 | missed on the schematic |
| Static phase offset of the phase detector and pump at the window top, vdd - 0.45 V | at least -20, at most 20 | 19.78 | ps | ss temp=-40 vdd=1.71 | -1.06 | 19.78 | met on the schematic |
| VCO lowest frequency, band 15 at the window bottom, at both temperature ends | at most 4.9 | 4.6859 | GHz | ff temp=-40 | 4.3833 | 4.6859 | met on the schematic |
| VCO highest frequency, band 0 at the window top, at both temperature ends | at least 5.1 | 5.272 | GHz | ss temp=-40 | 5.272 | 5.5597 | met on the schematic |
| Band 15 starts from enable at the window bottom with coil Q 10, at both temperature ends | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| Smaller tap swing of the two range points, at both temperature ends | at least 0.527 | 0.53553 | V | ss temp=125 | 0.53553 | 0.62982 | met on the schematic |
| Larger tap swing of the two range points, at both temperature ends | at most 0.657 | 0.64011 | V | ff temp=-40 | 0.55188 | 0.64011 | met on the schematic |
| Tap swing's overshoot after a 4% step of the amplitude set point, in % of the step | at most 20 | 10.528 | % | ff temp=-40 | 0.1706 | 10.528 | met on the schematic |
| Tap swing within 10% of the step of its final value after a set-point step | at most 300 | 39.998 | ns | ss temp=-40 | 4.998 | 39.998 | met on the schematic |
| Tap swing's peak-to-peak over the last 40 ns after the step, in % of the swing | at most 1 | 0.21194 | % | ss temp=-40 | 0.012513 | 0.21194 | met on the schematic |
| The swing settled before the step and after it within the bench's counts | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
