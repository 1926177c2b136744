# XOR offset from device mismatch

The symmetric XOR cancels the systematic skew (13 to 25 uV at 90 deg, under 0.01 deg), but its random offset is not removed by the comparator's auto-zero.
With W=4 L=0.15 Gilbert devices and 1.2 kOhm loads of W=1, five mismatch samples at tt (schematic, kit mismatch on, fixed seed, all at exactly 90 deg) gave -15.7 to +5.2 mV, about 2 deg rms at 3.7 mV/deg.
The main terms are threshold mismatch of the switching devices against the slope of the 2.5 GHz inputs, and mismatch of the two loads carrying some 180 uA each.
The fix widens the pair and quad devices to W=12 and the loads to W=4 L=13.4, and doubles the coupling capacitors to 0.2 pF so the gate swing is kept.
Five new samples in the same run gave -1.2 to +7.0 mV (4.3 mV rms, about 1.3 deg at 3.3 mV/deg), so the fix is not enough for the 0.5 deg of residual detector offset in the budget.
Nine of the ten samples came out positive, which we have not explained. The open item is an offset cancellation around the XOR itself (for example swapping the roles of I and Q between two searches), and a larger mismatch run.
