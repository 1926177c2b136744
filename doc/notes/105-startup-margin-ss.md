# High bands did not start at ss

The first full VCO bench at ss (125 C, Q 11) found bands 12 to 15 silent at vctrl 0.35 V and band 15 silent at the window centre, and the band-0 amplitude was down to 0.46 V at 0.35 V.

An AC check of the differential tap admittance at the operating point, with the cross coupling in place and with the coupling MIMs returned to ground instead, gave a gm margin of 1.71 in band 0 at the window top and 0.92 in band 15 at the window bottom (ss, Q 10, divider attached). The losses were the coil, the varactor at its lossy mid-step (Q near 5) and the bank switches at 125 C.

The varactor moved to L=0.18 fingers (note 100), the bank switches doubled to 26 um per unit, the pair grew to 360 um and its coupling MIMs to 42 um square (note 106 gives the current). The same check now gives 2.01 in band 0 at the window top and 1.30 in band 15 at the window bottom.
