# End MIM saw 1.98 V at ff

The stress bench at ff with Q 12 and 1.89 V gave vmax_v = 1.983 V, across the fixed MIM between the coil ends in band 0 at the window top. The tap swing was 1.07 V differential in steady state and 1.13 V in the first nanoseconds after start-up, and the ends swing 1.75 times the taps.

The tank is current limited, so the swing scales with the tail current and the parallel resistance, which at ff, Q 12 and the top of band 0 is 1.3 times that at the ss start-up case. The pair was sized for the ss start-up margin and carried more current than the ff swing allows.

The tail current went from 5.9 to 5.5 mA and the pair from 260 to 360 um (gm/Id about 14), with the coupling MIMs at 42 um square, which keeps the ss gm margin at 2.01 in band 0. The ff tap swing in band 0 at the window top is now 0.96 V, 1.65 V end to end, and the ends peak at 1.87 V (80 ns transient, schematic).
