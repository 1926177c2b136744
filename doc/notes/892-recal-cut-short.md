# A RECAL cut short never ended for software

RECAL clears `cal_done` when it starts. A loss of lock, a RELOCK write or `enable` written low in
RECAL left it with `cal_done` and `cal_fail` low, so software polling `cal_done` waited forever.

Every exit from RECAL other than its end now raises `cal_done` again and sets `cal_abort` (STATUS
bit 6), which tells the two apart. `cal_fail` is left alone, because it still belongs to the frozen
code that stays in use. The trim returns to the frozen code in the cycle after the exit. That is a
step of up to a few codes, but every such exit either relocks through BIAS, turns the PLL off or
forces the code, so the clocks are not in use at that moment. The RTL bench's `recal_cut_short`,
`lol_in_recal` and `enable_low_recal` cases cover it.
