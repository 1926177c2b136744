# Lock monitor without its miss rule

`lock_miss_rule.patch` is a deliberate test bug for the `logic_rtl` row. It deletes the miss rule
from `lock_monitor`'s `lost`, so a run of missed `phase_ok` samples no longer drops lock. The
window flags and the cumulative count drift still do.

With the bug the RTL bench on a patched copy fails 19 of its 196 checks: `misses_4_rising.lost`
and `misses_4_falling.lost`, where four missed renewals no longer drop lock, and the whole of
`lol_in_cal` and `lol_in_recal`, whose loss of lock comes from the miss rule and never happens.
The lock monitor's own unit bench in the logic bench fails `misses_4_rising`, `misses_4_falling`
and `misses_5_rising`. Without the patch all 196 checks pass. The fault needs no build step,
because the RTL bench compiles the logic from its sources.

The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product
tree.
