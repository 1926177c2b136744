# Sign-off table, CI run of commit f2341ae (2026-12-23)

Generated: copied unchanged from `build/signoff/pll/spec/table.md`, which `signoff run signoff/pll.toml` wrote in the CI run (`.ci/run`, empty HOME) on a clean clone of commit f2341ae on 2026-12-23. Verdict of that run: SIGNOFF OPEN (spec 29 of 44 items passed in 1922 s, goals 0 of 1, lock 2 of 2, faults 4 of 4 in 941 s); `.ci/run` exited with 0 after 2888 s of wall. Every measured figure is from the schematic (no layout is extracted); the lock time, phase margin and bandwidth rows are the model fitted at each corner to the schematics.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole transistor loop reaches and holds lock from preset codes with a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the whole transistor loop, phase step response | at most 20 | 29.75 | % | tt | 29.75 | 29.75 | missed on the schematic |
| Analog power of the locked loop at typical | at most 36 | 26.692 | mW | tt | 26.692 | 26.692 | met on the schematic |
| Settling run, behavioural VCO and dividers fitted at the corner, settles from preset codes with a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Ten reference cycles on transistors started in lock give the right count | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Ten reference cycles on transistors give a correction of the right sign | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the phase step response | at most 20 | 29.45 | % | tt | 16.31 | 29.45 | missed on the schematic |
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
| Lock from reset, band search included (model) | at most 20 | 12.794 | us | ff | 12.663 | 12.794 | met on the schematic |
| Loop phase margin, worst band (model) | at least 45 | 48.42 | deg | ss | 48.42 | 52.65 | met on the schematic |
| Loop bandwidth, each band (model) | at least 2, at most 4.5 | 2.287 | MHz | ff | 2.287 | 2.904 | met on the schematic (stretch) |
| VCO lowest frequency, highest band, control at the window's low end | at most 4.9 | 4.6801 | GHz | ff | 4.3989 | 4.6801 | met on the schematic |
| VCO highest frequency, lowest band, control at the window's high end | at least 5.1 | 5.291 | GHz | ss | 5.291 | 5.5381 | met on the schematic |
| Smallest overlap of two adjacent bands | at least 10 | 54.459 | MHz | ss | 54.459 | 119.71 | met on the schematic |
| Largest voltage across any two terminals of any device, at 1.89 V supply, at both ends of the temperature range and at room temperature | at most 1.95 | 1.9208 | V | ss temp=125 vdd=1.89 | 1.9029 | 1.9208 | met on the schematic |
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
| Pump up and down currents, the larger over the smaller less one, over 0.35 V to vdd - 0.45 V | at most 10 | 6.903 | % | ff temp=125 | 2.582 | 6.903 | met on the schematic |
| Pump idle node's largest offset from vctrl over the window | at most 100 | 78.66 | mV | ff temp=125 | 37.01 | 78.66 | met on the schematic |
| Bias, pump and clamp enabled together until vctrl is within 10 mV of the clamp level (BIAS lasts 1.50 us) | at most 1.2 | 0.978 | us | ss temp=-40 | 0.421 | 0.978 | met on the schematic |
| Lock detector reads phase_ok, in lock | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| Lock detector reads phase_ok, in lock, feedback 50 ps early | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| Lock detector reads phase_ok, in lock, feedback 50 ps late | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| Lock detector reads no phase_ok, feedback 1 ns early | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 2 ns early | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 1 ns late | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback 2 ns late | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Lock detector reads no phase_ok, feedback stopped | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Lock detector's sample after the end of the in-lock pump pulse | at least 100 | 290.5 | ps | ff temp=-40 | 290.5 | 516.6 | met on the schematic |
| Static phase offset of the phase detector and pump at the window centre | at least -20, at most 20 | -8.49 | ps | tt temp=-40 | -8.49 | 0.6 | met on the schematic |
| VCO lowest frequency, band 15 at the window bottom, at both temperature ends | at most 4.9 | 4.6802 | GHz | ff temp=-40 | 4.3985 | 4.6802 | met on the schematic |
| VCO highest frequency, band 0 at the window top, at both temperature ends | at least 5.1 | 5.2902 | GHz | ss temp=-40 | 5.2902 | 5.5379 | met on the schematic |
| Band 15 starts from enable at the window bottom with coil Q 10, at both temperature ends | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
