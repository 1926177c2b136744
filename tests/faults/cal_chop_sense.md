# Calibration sense not inverted under chop

`cal_chop_sense.patch` is a deliberate test bug for the `logic_bench` row. It drops `det_chop` from
the calibration's decision, so the comparator's sense is no longer inverted while the detector's
Q input is.

With the bug the second search of CAL moves the trim code away from its crossing and ends at code
0 or 31, so the first calibration after reset fails or freezes a wrong code. RECAL's second pass
walks the same wrong way until it reaches an end. Without it both searches converge and their mean
removes the detector's offset.

The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product
tree, and the copy's d_cosim library is rebuilt with `make cosim`.
