# Window monitor thresholds moved with the supply

The monitor takes both thresholds from one resistor ladder on vdd. With equal units the low threshold was 23 mV high and the high threshold 28 mV low at ff (1.89 V), because a ratio of vdd cannot hold 0.35 V and vdd - 0.45 V at both supply ends.
We shortened the top and bottom units so each error is centred between 1.71 V and 1.89 V.
Schematic threshold runs (slow ramps up and down, crossings averaged) now give -3, 0 and +10 mV at the low end and +0.5, +22 and -22 mV at the high end (tt, ss, ff).
