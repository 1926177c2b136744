# Reset test saw the feedback counter unknown

The first Icarus reset test held `rst_n` low from time 0. Every clk_cfg flop came out of reset at
the first clock edge, but the feedback counter, which has no fb edges while the VCO is off, stayed
unknown, and so did the search count that reads it.

A variable that starts at 0 gives Icarus no falling edge, so the asynchronous resets never fired,
while in silicon the reset is a level and clears the flop. The test now starts with `rst_n` high
and asserts it 3 ns in, as a power-on reset does, and checks every output from 1 ps after that.
It found no unknown output bit since, and it reports 8 bits when the reset of the search count is
removed from a copy of the design.
