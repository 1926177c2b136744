# Varactor slice bias settled over 100 ns

The slices are AC coupled and biased from `bias_low` and `local`, whose dividers had 21 and 9 kOhm of source impedance against about 5 pF of slice coupling capacitance. After start-up the slice bias crept for over 100 ns and moved the frequency by several MHz (ff, 125 C, band 0, scratch transient). The slice feeds went from 46 to 12 kOhm and the dividers were scaled down by three to four times at the same ratios, which costs about 3% of tank Q. The slice bias now settles about 170 ns after enable instead of well after 300 ns. The VCO bench also presets each point from its neighbour and rejects a point whose early and late frequencies differ by more than 0.2 MHz.
