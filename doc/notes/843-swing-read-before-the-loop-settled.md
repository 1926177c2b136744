# vco_temp read the swing before the amplitude loop had settled

The range points of `vco_temp` end their dwell once the frequency moves less than 0.2 MHz between the two halves of the judged span. The frequency settles within tens of nanoseconds, but in the `amp_step` runs the swing took 80 to 180 ns from the bench presets to agree within 0.1% between two 10 ns windows, so the swing read at the range point could still be creeping. A swing row judged on such a reading passes or fails by chance.

With `hold`, the stepped runs of `measure_bands` now keep each band they read running in 20 ns steps until the mean of the swing's interpolated peaks moves less than 0.5% between two judged spans and the frequency rule still holds, ten steps at most. A band that has not settled by then stops the bench with an error that gives the swing's last movement, so every row of that condition fails. Only `vco_temp` sets `hold`, so the tuning table and the `vco` bench keep their dwell. The peaks are read from the parabola through the three samples around each crest, because the largest sample sits up to 0.25% under the crest at 4 ps steps, as large as the change the rule looks for.

With the hold, `vco_temp` took 123 to 156 s of CPU a temperature at ss against 120 s budgeted (runs/vco.md), on a machine shared with other benches. Most of it is the range point of band 0 at the window top, whose frequency needs up to eight 4 ns extensions at -40 C, and the start-up case.
