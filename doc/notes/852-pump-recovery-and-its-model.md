# Pump recovery after a vctrl step, and its model

Note 762 found that after a phase step the pump's idle and source nodes took more than ten
reference cycles to follow vctrl, and gave 1.7 to 2.8 fC a cycle that the fitted pump lacked.

The pump bench now measures this (`benches/pump_step.sp`). The phase detector drives the pump in
lock at the window centre, vctrl is stepped by 50 mV between two reference edges, and the idle offset
and both source nodes are read half a nanosecond before each reference edge. A node has recovered once
it stays within 5 mV, a tenth of the step, of its value at the end of the run. The row
`pump_recovery` asks for 19.2 ns, three reference periods. A node that settles in three time
constants within 19.2 ns lags by about 6.4 ns, which is 5.7 deg at the loop's 2.5 MHz crossover.

The same run gives the fitted pump its lag. The extra charge of each whole cycle after the step, against
the last cycle's, is fitted to what the model gives, a charge `share` times the lag of a node that
follows out with time constant `lag`, spread over the reference period. The lag comes from a fixed
grid of 36 values from 6 to 200 ns, and `share` is held within 1 pF either way, so the fit cannot fail
or run away on a flat record. The first whole cycle starts about 2.5 ns after the step, and a lag
shorter than a reference period put most of the fitted charge into the step's own cycle, where
nothing is measured (shares of 1 to 18 pF in the first runs). Its sign is the fit's. The model
decks pass `fit_cp_share` and `fit_cp_lag` to `chargepump`.

With the replica (note 850) the idle node is back within 5 mV 9.1 to 15.5 ns after the step, and
21.9 ns at ss, -40 C, 1.71 V, which misses the row; the wider follower of pump run 20 was back in
2.7 to 9.1 ns everywhere. The fitted lag is 6 to 7.3 ns and the share 71 to 256 fF (pump run 21).
