# First band plan missed the frequency range

The first cut ran at 6.04 GHz in band 0 at the window centre with 60 fF stand-in loads (tt, schematic). After the end MIM was enlarged and the real divider load added, the VCO bench gave 5.21 GHz at the top of band 0 and 4.10 GHz at the bottom of band 15, against about 5.45 and 4.55 GHz.

The non-MIM tank capacitance came out at about half of the estimate, and the binary bank unit had been sized for an off-state drain capacitance larger than the switches have.

The bank unit MIM went from 7.6 to 6.0 um square. The end MIM was then re-trimmed after every change to the pair, switches and varactor, and is now 9.5 um square. The full VCO bench at tt now gives 4.53 to 5.42 GHz with a largest step of 58 MHz.
