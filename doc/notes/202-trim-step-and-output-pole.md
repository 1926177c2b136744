# Trim step far below the RC estimate with a heavy output node

Seen: with a 75 fF MOS load on each divider output (pole near 3 GHz) the trim moved I/Q by 0.22 to 0.27 deg per code, a quarter of the dC/2C estimate, and larger units made the step smaller rather than larger. Removing the fixed load raised the step fourfold with the same units.

Cause: in the master-slave divider the slave tracks I, so capacitance on I delays Q as well, and the heavier the nodes the more the latch pair holds quadrature by itself. The step is a strongly falling function of the node capacitance, so the single-pole estimate does not apply.

Fix: we dropped the fixed MOS load, so each output is loaded only by MOS gates, junctions and the trim (about 70 fF, pole estimated near 5.5 GHz at tt), and sized the unit by simulation to nfet_01v8 0.42 by 0.36. The step is 0.41, 0.47 and 0.46 deg per code at ss, tt and ff, with more than 6.4 deg of reach each way. Run: short trim deck at codes 0, 15, 16 and 31, 5 GHz, each corner (schematic).
