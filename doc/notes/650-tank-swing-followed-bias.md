# Tank swing followed the bias reference

With the stress bench fed from the `bias` cell instead of an ideal 20 uA, the tank's swing followed ib_vco, which spans 13.0 to 31.5 uA over process and temperature. The tail is 60 times the core's reference, so the end MIM saw 2.40 V at ff and 125 C, while at ss, -40 C and 1.71 V the tail fell to about 3.9 mA.

The tail reference is now set by an amplitude loop inside `vco_core`. Two lvt followers, AC coupled from the taps, hold the peak of the tap swing on 0.2 pF, and a replica pair sits at a DC level 0.10 of vdd above the detector bias (0.70 of vdd). An OTA with a 0.8 pF integrator and a 20 kOhm zero drives a pfet_01v8_lvt that takes current off the 160 uA reference, so the tail can run from zero to 9.6 mA at tt and settles where the swing meets the reference. While `en` is low the integrator is held low, so the tail starts from zero and ramps up at enable.

| Run (schematic, band 7 at window centre unless named) | Tail | Tap swing, differential |
|---|---|---|
| tt, 27 C, 1.8 V, scratch transient from enable | 5.8 mA | 0.62 V |
| ff, 125 C, 1.89 V, Q 12, band 0 at window top | 4.7 mA | 0.67 V |
| ss, -40 C, 1.71 V, Q 10, band 15 at window bottom | 5.4 mA (loop at its limit) | 0.40 V, starts about 170 ns after enable |

`signoff sim signoff/pll.toml stress --corner ff` (from enable, Q 12, 1.89 V) then gave 1.945, 1.942 and 1.935 V at -40, 27 and 125 C. The worst device is now a divider or core enable inverter at its supply; the tank's own terminals stay below 1.70 V.
