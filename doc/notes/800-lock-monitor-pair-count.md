# Lock monitor counted misses in pairs

`lock_monitor` samples `phase_ok` on both `clk_cfg` edges and handled the two samples of a cycle
as one pair on the rising edge. A pair with both samples missed added 2 to the miss count, a pair
whose older sample was good set it to 1, and a pair whose newer sample was good cleared it. Four
misses that started on a rising-edge sample therefore counted 1, 3 and then 0: the fourth miss
came as the older sample of a pair whose newer sample was good, and the good sample cleared the
count before it was compared with the limit of 4. `lost` never rose, and a fifth miss was needed.
Runs starting on a falling-edge sample were counted right, so the fault showed only at one
alignment.

Fix: the count steps once for each sample, the older first, saturating at 4, and a flop flags the
run when the count reaches 4 on either sample of the pair. The lock monitor's unit bench checks 3,
4 and 5 misses at both alignments. The earlier monitor fails `misses_4_rising` there and passes
the other nine checks (the printout in the tests' cases, `logic_unit_failed.txt`).
