# Whole transistor loop at tt

Runs of the `loop` bench (`signoff sim signoff/pll.toml loop --corner tt`), every analog block as
transistors, schematics with junction areas and wire estimates, on this machine (8 cores shared with
other runs). CPU is the bench's ngspice time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | Clamp at the window centre, pump off, a free-running pass of the whole loop to place the reference, then the same run with the reference 0.5 ns ahead at release, 1.0 us | Stopped by hand: the free-running pass alone ran at 8.7 CPU seconds per simulated ns, so the run would have taken over 2.5 hours | not finished |
| 2 | Preset control voltage from two short runs of the oscillator and dividers alone, reference 0.1 ns ahead at release, 0.36 us | Stopped by hand to take the lighter lock detector (184 to 58 transistors) | not finished |
| 3 | As run 2 with the lighter lock detector | Not locked: 118 ps peak to peak and -932 ppm over the last 20 cycles. The pump's slow and unequal enable kicked vctrl by 0.45 V (notes, pump enable surge) | 2036 s |
