# Calibration decided before the averager had settled

With the fitted model at tt (stand-in fit from the fit's own run at tt up to its lag run, driver of
the logic bench's cases), the three cold starts and the restart after a reset in CAL ended with
`cal_fail` and code 16. The fit's model notes had found the same in the model bench's cold start.
The search with `det_chop` low ran 24, 20, 18, 17, then checked 16 and 17. The chopped search ran
8, 12, 14, 15, then checked 15 and 16 and saw no flip, because the chopped crossing fell almost
exactly on code 16.

The calibration strobed the comparator 8 `clk_cfg` cycles (102 ns) after each code change. The
averager's slower pole is 26 ns in the model (about 23 ns on transistors), so 2% of the last step
was still to come, about 25 uV of the 1.25 mV a code. Near a crossing that is more than the
margin the comparator sees, so the check at code 16, coming from code 15, took code 15's side.

`SETTLE_CYCLES` in the calibration is now 16 (205 ns, under 0.05% of a step left). Each decision
takes 8 cycles longer, so a full calibration takes about 4.3 us instead of 2.9 us, and a RECAL
walk is slower by the same share. The lock time is not affected, because `locked` rises before
CAL. The logic bench's cases that run CAL before a later event (relock, RECAL write) were moved
later to match.

The same cold starts then froze code 16 with `cal_fail` low, and the restart after the reset in CAL
passed too (logic runs record, scratch run 11).
