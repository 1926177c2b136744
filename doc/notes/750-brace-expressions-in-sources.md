# Reference source lost its gate to a parameter expression

The first two settling runs (tt, scratch, run 8 in `runs/loop.md`) drove the reference at half
the supply, with a burst of false edges each time it sat at 0.9 V. The source was a B-source whose
gate term read `tanh((time - {ref_start}) / {4 * ref_edge_width})`. ngspice pastes the text of a
braced expression into a B-source without parentheses, so this became
`(time - ref_start) / 4 * ref_edge_width`, a tanh of about 1e-20, and the gate stayed at one half.

Every braced term in the bench decks' B-sources is now wrapped in its own parentheses, as in
`/ ({4 * ref_edge_width})`, and the reference is built from three sources (phase in cycles, gate,
and the edge shaper) so that each expression fits on one line.
