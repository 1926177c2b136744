# Calibration left running after an early exit

The sequencer aborted the calibration only when the calibration reported itself busy. In the cycle
after `cal_start` it was not busy yet, so an exit from CAL or RECAL in that cycle (a RELOCK write
one cycle after a RECAL write, `enable` low or a loss of lock) was missed. The calibration then ran
on unsupervised through the relock, with the detector and comparator driven, and the trim, which
followed the calibration's code whenever it was busy, walked during BIAS and ACQUIRE.

The abort is now sent on the state: every exit from CAL or RECAL aborts, whatever the calibration
is doing. The trim follows the calibration's code only while the state is CAL or RECAL, and the
calibration holds the frozen code while idle, so a RECAL starts without a step. The RTL bench's
`recal_then_relock` case writes RECAL and RELOCK one cycle apart. On the RTL of 9b0db3b the
detector was driven for 318 cycles outside CAL and RECAL and the trim moved 12 times. With the
abort lost in the cycle after `cal_start` on a copy
(`tests/cases/logic_rtl_rules/abort_after_start.patch`) the detector is driven outside them again.
