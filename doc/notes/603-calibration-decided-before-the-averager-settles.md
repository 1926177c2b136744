# Calibration decided before the averager settles

With the pump held off under the clamp the fitted model at tt locks near the window centre, but the calibration still ended with cal_fail and code 16 (model runs record, run 11, schematic fit with the VCO table read from run 10's files). The first search, with det_chop low, found its crossing between codes 16 and 17 and its final pair flipped. The second, with det_chop high, ran 16, 8, 12, 14, 15 and then checked the pair 15 and 16, and saw no flip.

The fitted figures put the chopped crossing almost exactly on code 16. There the detector's average is -3.6 uV against the comparator's residual offset of -9.6 uV, a margin of 6 uV (0.002 deg). The logic strobes the comparator 8 clk_cfg cycles (102 ns) after each code change. The averager has poles at 26 ns and 3.8 ns in the model (about 23 ns for the slower one on transistors, fit runs record), so 102 ns leaves 2.4% of the last step. One code is 1.25 mV at the detector (0.433 deg a code at 2.88 mV/deg), so the check at code 16, coming from code 15, read about 30 uV short of its settled value and took the same side as code 15.

The run on the tree at tt (run 17) and the one at ss (run 18) ended the same way, with cal_fail and code 16. In the model both crossings fall within a few hundredths of a code of 16, because the schematic's divider has no mismatch (0.01 deg of untrimmed error) and the detector's and comparator's offsets are tens of microvolts, so the check of the last pair is marginal at every corner. At ff (run 20 on the tree, and the scratch run 16) it passed with code 15, where the untrimmed error is -0.03 deg.

A scratch build of the logic with the calibration's SETTLE_CYCLES at 16 (205 ns, 0.05% of a step left) ran the same cold start to cal_done with code 16 and no cal_fail. The calibration in `rtl/` was not changed here, because it belongs to the control logic. The settling time must be long against the averager's slow pole for every step the search makes, and a crossing that falls within the comparator's own resolution of a code can still read either way.
