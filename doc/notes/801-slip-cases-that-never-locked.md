# Slip cases that never locked

`railed_short` and `slow_slip` forced a band whose top rail fell 0.4% and 0.1% short of the target
from the start. `vctrl` railed in ACQUIRE, `vc_high` stayed high, lock was never declared, and
`lol` came from ACQUIRE's second timeout. The lock monitor's rules act only while `locked` is high,
so neither the miss rule nor the drift rule was ever tested in these cases.

The cases now lock first, 0.15 V under the supply with `vc_high`'s threshold moved above the
supply, and then, in RUN, the model's oscillator scale steps down by enough that the band's top
rail falls short of the target by the case's amount. The reference is left alone. The model's
oscillator takes a step of its scale for this (`scale_step` at `scale_at`, a tanh of 1 ns, with
defaults that leave the model as it was). A first version stepped the reference up instead, with
the scale fixed for the whole run, and gave the same losses. `locked` must fall together with `lol`
within 12 reference cycles of the fourth missed `phase_ok` in a row. On the fitted model at tt,
lock fell 33 (`railed_short`) and 69 (`slow_slip`) reference cycles after the step, 7.6 and 7.5
cycles after the fourth miss.

With the miss rule deleted from a copy of the logic (the planted fault `lock_miss_rule.patch`, the
two cases alone on the same fit), `slow_slip` never lost lock within its 4.5 us after the step, and
`railed_short` lost it on the drift rule 697 cycles after the step, so both cases fail there (the
same 5 failed checks with either step).
