# Centre tap took 300 ns to return to 1.0 V after start-up

In the first transient at tt (band 0, vctrl 0.85 V) the centre tap fell from 1.0 V to 0.79 V as the oscillation grew and crept back at about 1 mV/ns, still 0.02 V short after 300 ns. Every VCO bench point starts from the operating point, so this recovery set the run length.

While the centre tap moves, the cross-coupling MIMs must be recharged through the gate bias resistors, and that current comes from the common-mode amplifier. With a 7 uA tail the amplifier could only supply it at a small error, so the loop crawled. Later, with larger coupling MIMs, the amplifier's nfet loads (W=4, L=1) ran at 1.0 V Vgs at ff and went into triode at the 0.43 V the gate bias needs there, so the output could not pull low.

The amplifier now has a 300 uA tail, W=80 inputs and W=40, L=1 loads, and a 3 kOhm zero resistor in series with the 2 pF compensation MIM. After start-up in band 0 at the window top the centre tap settles in about 40 ns at ff and 60 ns at ss (transients with the divider load, schematic).
