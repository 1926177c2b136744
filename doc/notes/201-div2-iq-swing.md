# div2_iq output swing too small

Seen: with 250 Ohm loads and a 150 fF MOS load on every output, div2_iq divided at tt and 5 GHz but I swung only 0.20 V peak to peak a side, and div2 got too little clock to follow.

Cause: the pole sat below 2.5 GHz and the track pairs had gm R of about 1.5, so the latches never switched their 1.5 mA fully within a half period.

Fix: loads raised to about 390 Ohm (res_high_po 2.85 by 2.2). I now swings 0.57 V peak to peak a side around vdd - 0.28 V. Run: chain dev deck at tt, 5 GHz (schematic).
