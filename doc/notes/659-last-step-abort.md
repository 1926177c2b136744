# Tuning points aborted on their last step

A fresh 40 ns tuning point sometimes stopped with "Timestep too small; time = 4e-08, timestep =
5e-24" and "tran simulation(s) aborted" (tt band 12, ss band 15 at 0.35 V, ff band 1 at 1.44 V, on
a different node each time). Every such abort seen in the VCO runs' logs came at the stop time
itself: ngspice's last step onto the stop had shrunk to one ULP of the time and the solve failed
there. The run's data was complete up to the stop, and the control script went on to its
measurements and the next point.

Shifting the time grid by 0.1 ns did not always avoid it. The point runs now take such an abort as
the run's end when its time is within a millionth of one of the run's stop times. An abort anywhere
else still voids the run, which is repeated on a shifted grid and fails the bench if it aborts again.
