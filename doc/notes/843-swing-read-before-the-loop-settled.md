# vco_temp read the swing before the amplitude loop had settled

The range points of `vco_temp` end their dwell once the frequency moves less than 0.2 MHz between the two halves of the judged span. The frequency settles within tens of nanoseconds, but the amplitude loop's integrator takes 50 to 150 ns from the bench presets, more with the larger C14 of note 842, so the swing read at the range point could still be creeping. A swing row judged on such a reading passes or fails by chance.

With `hold`, the stepped runs of `measure_bands` now keep each band running in 20 ns steps until the mean of the swing's interpolated peaks moves less than 0.5% between two judged spans and the frequency rule still holds, ten steps at most. A band that has not settled by then stops the bench with the swing it measured. Only `vco_temp` sets `hold`, so the tuning table and the `vco` bench keep their dwell. The peaks are read from the parabola through the three samples around each crest, because the largest sample sits up to 0.25% under the crest at 4 ps steps, as large as the change the rule looks for.

The hold costs `vco_temp` about 40 s of CPU a temperature at ss (150 to 158 s against 120 s budgeted, see runs/vco.md).
