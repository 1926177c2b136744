# Sign-off table, CI run of 2026-12-22

Generated: copied unchanged from `build/signoff/pll/spec/table.md`, which `signoff run signoff/pll.toml` wrote in the CI run (`.ci/run`, empty HOME) on a clean clone of commit 609e1ec on 2026-12-22. Verdict of that run: SIGNOFF OPEN (spec 6 of 28 items passed, goals 0 of 1, faults 1 of 1, lock 2 of 2). CI took 2471 s wall. Every measured figure is from the schematic (no layout is extracted).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency, highest band, control at the window's low end | at most 4.9 | 4.6747 | GHz | ff | 4.3934 | 4.6747 | met on the schematic |
| VCO highest frequency, lowest band, control at the window's high end | at least 5.1 | 5.3 | GHz | ss | 5.3 | 5.556 | met on the schematic |
| Smallest overlap of two adjacent bands | at least 10 | 64.524 | MHz | ss | 64.524 | 128.49 | met on the schematic |
| Largest voltage across any two terminals of any device, at 1.89 V supply | at most 1.95 | 1.915 | V | ff vdd=1.89 | 1.909 | 1.915 | met on the schematic |
| Lock from reset, band search included (model) | at most 20 |  | us |  |  |  | not measured |
| Loop phase margin, worst band (model) | at least 45 |  | deg |  |  |  | not measured |
| Loop bandwidth, each band (model) | at least 2, at most 4.5 |  | MHz |  |  |  | not measured (stretch) |
| Integrated jitter on I, 10 kHz to 50 MHz (model estimate) | at most 1.5 |  | ps |  |  |  | not measured |
| Integrated jitter on I, stretch (model estimate) | at most 1.1 |  | ps |  |  |  | not measured (stretch) |
| Closed-loop phase noise on I at 1 MHz offset (model estimate) | no limit |  | dBc/Hz |  |  |  | not measured (stretch) |
| Phase noise gain of the tapped tank over an untapped one at equal current (Rael-Abidi and Leeson) | at least 3 |  | dB |  |  |  | not measured (stretch) |
| Reference spur, PFD and pump bench with the VCO gain | at most -42 |  | dBc |  |  |  | not measured |
| Reference spur with mismatch | at most -42 |  | dBc |  |  |  | not measured |
| Peak-to-peak jitter on I from 20 mV peak-to-peak supply ripple at 20 MHz | at most 2 |  | ps |  |  |  | not measured |
| I/Q phase error after trim, detector offset included | at most 1.5 |  | deg |  |  |  | not measured |
| I/Q phase error after trim, with mismatch | at most 1.5 |  | deg |  |  |  | not measured |
| I/Q phase error after trim, stretch | at most 1 |  | deg |  |  |  | not measured (stretch) |
| I/Q phase error after trim, mean plus three sigma | at most 1.5 |  | deg |  |  |  | not measured (stretch) |
| I/Q phase error before trim, reported | no limit |  | deg |  |  |  | not measured (stretch) |
| I duty cycle, untrimmed | at least 48, at most 52 |  | % |  |  |  | not measured |
| I duty cycle, untrimmed, with mismatch | at least 48, at most 52 |  | % |  |  |  | not measured |
| Largest I/Q trim step between adjacent codes | at most 0.5 |  | deg |  |  |  | not measured |
| Smaller of the two trim reaches either side of the mid code | at least 6 |  | deg |  |  |  | not measured |
| Whole transistor loop reaches and holds lock from preset codes with a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the whole transistor loop, phase step response | at most 20 |  | % |  |  |  | not measured |
| Analog power of the locked loop at typical | at most 36 | 25.997 | mW | tt | 25.997 | 25.997 | met on the schematic |
| Settling run, behavioural VCO and dividers fitted at the corner, settles from preset codes with a phase error | at least 1 |  |  |  |  |  | not measured |
| Ten reference cycles on transistors started in lock give the right count | at most 0 |  |  |  |  |  | not measured |
| Ten reference cycles on transistors give a correction of the right sign | at least 1 |  |  |  |  |  | not measured |
| Model against transistors on the phase step response | at most 20 |  | % |  |  |  | not measured |
| Self-checking logic bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the logic's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Logic power at typical, from the flow | at most 2 |  | mW |  |  |  | not measured (stretch) |
