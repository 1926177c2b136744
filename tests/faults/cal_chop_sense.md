# Calibration sense not inverted under chop

`cal_chop_sense.patch` is a deliberate test bug for the `logic_rtl` row. It drops `det_chop` from
the calibration's decision, so the comparator's sense is no longer inverted while the detector's
Q input is.

With the bug the second search of CAL moves the trim code away from its crossing and ends at code
0 or 31, so the first calibration after reset fails and freezes code 16. RECAL's second pass walks
the same wrong way until it reaches an end. Without it both searches converge and their mean
removes the detector's offset.

The RTL bench on a patched copy fails 12 of its 196 checks, among them `cold_start.code` (code 16
against the zero error at 21.4), the restarts that calibrate, `lol_in_cal.recalibrated` and
`recal_lol_relock.recal_code`. On the same copy without the patch all 196 pass. The fault needs no
build step, because the RTL bench compiles the logic from its sources.

The patch is applied to a copy of the tree with `patch -p1` from its root, never to the product
tree.
