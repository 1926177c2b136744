# div2 did not toggle

Seen: in the first chain run at tt and 5 GHz, div2 sat at its balanced point with 35 mV peak to peak at its outputs, although its clock gates swung 0.45 V peak to peak. The same happened with div2 alone at 2.5 GHz.

Cause: the hold and track pairs were nfet_01v8_lvt W=4 and 5 at 0.3 mA a device. At 60 to 75 uA/um the lvt device gives a gm/Id near 5.5, so gm R against the 620 Ohm load was about 1 and the latch could not regenerate.

Fix: both pairs widened to W=10 (25 to 30 uA/um, gm R about 2). div2 then divides with 0.41 V peak to peak at its outputs. Run: div2 dev deck alone at tt, 2.5 GHz, 0.25 V peak a side (schematic).
