# Auto-zero stored the latch kickback

In a six-sample mismatch run at tt (schematic, ramped input after auto-zero) the residual offset was -1.0 to +0.59 mV and followed the sign of the raw offset.
The bench released `az` just after a rising `clk`, while the StrongARM was deciding, so the storage capacitors kept the kickback of that decision, which returns when the latch resets.
The fix closes the storage switches only while `az` is high and `clk` is low (`store_b` from a NAND of `az` and the inverted clock) and delays the latch clock by two more inverters, so the switches open before the latch tail turns on.
The same run with the larger latch then gave -50 to +138 uV, which includes up to 37 uV from the ramp step per clock.
