# Enable inverters of the divider and detector above the supply

Seen: with `en_bias`, `en_vco` and `en_div` each driven by its own pair of kit inverters, as `pll_ctrl` drives `pll_top`, and the detector's `en_det` rising and falling, the `stress` bench read 2.011 to 2.079 V at 1.89 V over tt, ss and ff at -40, 27 and 125 C (stress run 1). The worst devices were the detector's enable inverter (`xm24`, `xm25`) and the switch it drives (`xm27`), across `en_b`, and `div2_iq`'s enable inverter `xm3` (up to 2.049 V) across `vdd` and an `en_div` that undershot to -0.16 V.

Cause: a fast enable edge couples through the inverter's gate-drain capacitance onto `en_b`, about 0.1 V above the supply or below ground for some tens of picoseconds, before the inverter takes over, and the kit inverter that drives the port undershoots on a light load. `vco_core` has a 0.1 pF MIM on its `en` for this (note 655), and the old stress deck fed the divider from the same net, so that capacitor slowed the divider's edge too. The detector was not in the bench.

Fix: a 7 by 7 um MIM (about 0.1 pF) from `en` to `vss` inside `div2_iq` and inside `iq_detector`, as in `vco_core`. The judged devices then stay at 1.9033 to 1.9125 V, as before the bench was changed, and the enable devices of both cells under 1.90 V (stress run 2).

The same runs show other devices of the path over 1.95 V, which the row `path_stress` holds and `signoff/pending` lists: the bias cell's start-up node, the detector's coupled XOR gates at power-up, `tspc_div8`, `cml2cmos` and `iq_buf`. The same capacitor on the bias cell's `en` did not help (stress run 3).
