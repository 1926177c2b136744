# A finished RECAL left its code unmarked

The sequencer marked the frozen code valid only at the end of CAL. With `trim_force` set through
the first lock, CAL was skipped, and a RECAL later froze a code without marking it. The next loss
of lock then relocked into a whole CAL, with `locked` and `cal_done` already high, and the clocks
were in use while the trim searched.

A RECAL that ends now marks its code valid in the same cycle as it freezes it, so the relock
returns straight to RUN. The RTL bench's `recal_lol_relock` case fails on the RTL of 9b0db3b
(`straight_to_run` and `done_held`) and passes now, and it fails again with the rule removed from
a copy (`tests/cases/logic_rtl_rules/recal_validates_code.patch`).
