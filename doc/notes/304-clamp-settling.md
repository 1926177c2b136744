# Clamp settled slowly from 0 V

With the replica amplifier at its normal 20 uA tails, the clamp took 1.3 us at tt and 1.65 us at ss to bring `vctrl` from 0 V to within 10 mV of the window centre with the loop filter attached.
The amplifier must charge C1 through the 10 kOhm zero resistor, and with its small output current `vctrl` sat well below the ladder while C1 charged.
The tails are now raised fourfold while `clamp` is high (the pump is off then) and the clamp switch is wider. The schematic clamp run at tt now settles in 0.78 us.
R times C1 is 240 ns, so the clamp can't settle much faster than this from a cold start.
