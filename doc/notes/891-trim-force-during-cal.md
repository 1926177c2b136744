# trim_force written during CAL

`locked` rises when CAL starts, about 4.3 us before `cal_done`, so software that sets `trim_force`
when it sees `locked` writes it in the middle of CAL. The sequencer ignored `trim_force` in CAL.
The search went on deciding on codes it no longer drove (the trim showed the forced code), and CAL
ended with `cal_fail` high and code 16 frozen as valid, so no later relock calibrated.

`trim_force` in CAL or RECAL now aborts the calibration and goes to RUN with the clocks locked on
the forced code. The frozen code, its valid mark, `cal_done` and `cal_fail` stay as they were, and
`cal_abort` (STATUS bit 6) is set. Clearing `trim_force` returns the trim to the frozen code, and
the next relock runs CAL if no code was frozen. The RTL bench's `trim_force_cal` case covers it.
