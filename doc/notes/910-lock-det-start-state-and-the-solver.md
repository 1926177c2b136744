# Lock detector started in another state under KLU

We tried KLU in place of Sparse 1.3 in the lock detector decks to save solver time (lockdet run 31,
tt, `runs/pump.md`). At -40 and 27 C every figure came out as in the CI run of 703c1db to the last
printed digit. At 125 C `phase_ok_changes` read 8 where the CI run read 9 (1.71 V) and 7 (1.89 V),
and `phase_ok_delay_ns` moved from 0.2499 to 0.2384 ns at 1.71 V, which is outside the 1% that the
comparison allows.

The waveforms on the two solvers share every time point, but `phase_ok` differs by about 1.8 V
from time 0 in some cases. The lock detector's flops have more than one operating point with the
reference and feedback low, and which one the gmin stepping reaches depends on the solver's
pivoting. A case that starts with `phase_ok` low has one more change of `phase_ok` in the run, and
that change enters the count and the mean delay. On the lock case alone at 27 C the two solvers
agreed to 7 nV (lockdet run 28), so this is the flops' start state and not the solver's accuracy.

The lock detector decks stay on Sparse 1.3. Their CPU cut is the shorter runs only (each
stops just after the last reference edge that a figure reads). The pump decks keep KLU only where
every figure matched the CI run at all 18 conditions (pump run 44). Note that the count of
`phase_ok` changes and their mean delay take in the first change after the operating point, so
they depend on which of the flops' states the operating point finds.
