# The phase error walks before the step

In the locked run the reference meets the last chain pass's feedback edges until the step, so the
phase error would stay at zero if the pump changed nothing. It does change vctrl: with the pump on,
its offset charge of about 1 fC a cycle (note 762) moves vctrl, and the phase error walks from
-0.2 ps to -2.95 ps over the twelve edges before the step at tt, by -0.36 ps a cycle at the end, so
the deck is then about 56 ppm slow and still moving towards the loop's own static offset (about -5
to -6 ps in the loop bench's last cycles). The step then meets the loop 3 ps from where it started,
and the error one edge after it is 96.82 ps, not 100 ps.

The ten-cycle figures follow this. With a 30 ns lead (four edges) the error is -0.37 ps at the step
and 99.40 ps after it, every cycle's vctrl deviation is about 2.7 % larger, and model_error_pct reads
25.87 against 24.08 (Whole transistor loop at tt, run 48). A 50 ns lead (seven edges, -1.16 ps at the step)
reads 24.31 to 24.64, and the 80 ns start itself reads 23.65 with one more retune pass that ends at
0.0 ppm instead of -15.9 ppm. So the figure carries about half a point from the start alone, and a
lead shorter than about 50 ns moves it further.

The figure would be better defined with the loop at its static offset when the step comes, which a
pump-off pass cannot give. We keep a 50 ns lead and leave this as it is.
