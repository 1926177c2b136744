# Lock detector read phase_ok high with the feedback 2 ns early

The single sampler of the lighter lock detector (notes, lock detector size) was clocked from or2(ref, fb) through three clkdlybuf4s50_1 and sampled nor(up, dn). The `lockdet` bench (pfd driving lock_det and the pump, 50 Ohm sources, 50 ps edges, schematic) gave the right answer at ss for the feedback 1 ns late, 1 ns early and within 50 ps, but with the feedback 2 ns early phase_ok toggled every cycle and was high at every reference edge.

With the feedback 2 ns early the phase detector settles into pairing each reference edge with the feedback edge 4.4 ns later, so up is high for 5.4 ns of the 6.4 ns cycle. The reference and feedback high halves no longer overlap, so the OR gate gives two rising edges a cycle. The sample after the reference edge saw up high, but the sample after the feedback edge came after the reset and read both low. phase_ok was therefore high from 1.6 ns after each feedback edge to 1.6 ns after the next reference edge (2 ns of each cycle), which includes the moments when the logic samples it just after a reference edge.

The detector now has two samplers. A dfxtp_1 clocked by the reference through three clkdlybuf4s50_1 samples up, an equal one clocked by the feedback samples dn, and phase_ok is the NOR of the two. A long pulse on either side is seen whatever the distance between the edges, and a stopped feedback or reference leaves its side's pulse high and phase_ok low. The cell grows from 58 to 100 transistors.

`lockdet` now reads every case correctly at tt, ss and ff (feedback 1 and 2 ns late and early, 0 and 50 ps either way). The sample comes 1.14, 1.50 and 0.88 ns after the edge (tt, ss, ff), which is 375, 439 and 290 ps after the in-lock pulse ends.
