# Slip cases that never locked

`railed_short` and `slow_slip` forced a band whose top rail fell 0.4% and 0.1% short of the target
from the start. `vctrl` railed in ACQUIRE, `vc_high` stayed high, lock was never declared, and
`lol` came from ACQUIRE's second timeout. The lock monitor's rules act only while `locked` is high,
so neither the miss rule nor the drift rule was ever tested in these cases.

The model's oscillator scale is a parameter of the whole run, so it cannot step after lock. The
cases now lock first, 0.15 V under the supply with `vc_high`'s threshold moved above the supply,
and then step the reference up in a low half of its cycle, phase-continuous, by enough that the
band's top rail falls short by the case's amount. To the loop this is the same as scaling the
oscillator. `locked` must fall together with `lol` within 12 reference cycles of the fourth missed
`phase_ok` in a row. On the fitted model at tt, lock fell 33 (`railed_short`) and 69 (`slow_slip`)
reference cycles after the step, 7.5 cycles after the fourth miss.

With the miss rule deleted from a copy of the logic (the planted fault `lock_miss_rule.patch`, the
two cases alone on the same fit), `slow_slip` never lost lock within its 4.5 us after the step,
and `railed_short` lost it on the drift rule 697 cycles after the step, so both cases fail there
(5 failed checks).
