# Trim stepped back to the old code at the end of CAL

In the first closed runs with the logic (scratch stand-in deck and scratch fit, cold start at the
nominal reference), `trim` went from the last code of the second search to 16 for one clk_cfg
cycle and only then to the new frozen code.

The calibration went idle in the same cycle as its done pulse, while the sequencer took the result
one cycle later, so the trim multiplexer showed the old frozen code in between. During the first
CAL that is harmless, but the same path ends every RECAL, where the live code must never step by
more than one.

The multiplexer now keeps the calibration's code during its done cycle as well. The same run then
went from the search's last code straight to the frozen one, and the RECAL case steps by one code
throughout.
