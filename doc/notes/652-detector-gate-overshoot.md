# Detector gate rose to 1.99 V at start-up

The stress bench at ff, 125 C and 1.89 V (from enable) gave 1.989 V on the detector gate `dg_p` against ground. The taps' DC rises from 0 to about 1.0 V at enable, and with 12 kOhm gate feeds and 0.13 pF coupling that step pulled the detector bias node `vg` up by 0.2 V. The tap swing also overshoots by half during start-up, because the integrator has ramped past its final level before the tank starts.

The coupling MIMs went to 5 um square, `vg` got 1.8 pF, and the detector bias went from 0.76 to 0.70 of vdd. The same bench then gave 1.935 V at 125 C with the detector gate no longer the worst device.
