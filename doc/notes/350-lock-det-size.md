# Lock detector size

The replica lock detector was 184 transistors of the transistor loop's 637, so it took almost a third of the loop's simulation time while only observing. Most of it went into rebuilding the PFD reset loop on each side and into two sampling flops with their buffer chains.
The detector now clocks one dfxtp_1 from the earlier of ref and fb (or2_1) through three clkdlybuf4s50_1 and samples nor(up, dn), 58 transistors in all. In lock both pulses have ended by the sample, and with fb early or late the longer pulse is still high, so one flop covers both sides.
A first try with two clkdlybuf4s50_1 and a buf_1 sampled 0.88 ns after the edge at tt, only 21 ps past the in-lock pulse, and read phase_ok low with fb 50 ps early or late. A clkdlybuf4s25_1 in place of the buf_1 left 99 ps, so the third stage is a full clkdlybuf4s50_1.
Schematic runs of pfd with its cp load into lock_det (100 Ohm, 50 ps edges, 156.25 MHz) sample at 1.20, 1.57 and 0.92 ns (tt, ss, ff), at least 309, 367 and 233 ps after the flop's data settles in lock (setup 49, 71 and 29 ps included). Every case reads correctly at every corner (fb 1 ns late, 1 and 2 ns early, and within 50 ps). The whole loop has not been rerun with the new cell.
