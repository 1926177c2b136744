# Lock monitor without its miss rule

`lock_miss_rule.patch` is a deliberate test bug for the `logic_bench` row. It deletes the miss
rule from `lock_monitor`'s `lost`, so a run of missed `phase_ok` samples no longer drops lock. The
window flags and the cumulative count drift still do.

With the bug the lock monitor's unit bench, which the logic bench runs in Icarus before its fit,
fails `misses_4_rising`, `misses_4_falling` and `misses_5_rising`, and its drift checks still
pass. Without it all ten checks pass.

The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product
tree, and the copy's d_cosim library is rebuilt with `make cosim`.
