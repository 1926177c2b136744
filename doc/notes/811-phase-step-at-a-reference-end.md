# Phase step at a reference end

The model bench checks its loop gain against a phase step of the fitted model at the worst lock
point. The worst point is often one of the cold starts at a 2% end of the reference (the +2% start at
tt and the -2% start at ff in model runs 22 and 23), but the first version of the step ran with the
nominal reference from that point's band and vctrl. The loop then had to pull in by 2% before it
could answer the step. At ff the unstepped run's phase error climbed to 1.45 ns and was still at
0.33 ns after 250 cycles, so the difference of the two runs ended 6.4% of the step away from zero and
the bench stopped (model run 23). At tt the same mistake passed silently and read a 14.19% largest
difference between the model and the loop gain (model run 22).

Fix: `phase_step` takes the reference offset of the lock point (`ref_ppm`, zero by default, so the
settle bench runs as before), and the loop gain's response is read at the same reference edges. Run
again from the fits of runs 22 and 23, the largest difference is 6.97% at tt and 6.25% at ff, in
line with the 7.63% at ss where the worst point was already at the nominal reference.
