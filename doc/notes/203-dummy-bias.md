# Dummy of the div2 input loaded Q too little

Seen: with the dummy devices on Q biased by a 40 uA tail (drains at vdd), the I/Q zero point between codes 15 and 16 sat 0.54 deg away from quadrature, with I the more heavily loaded side.

Cause: the dummy devices ran in weak inversion at 10 uA each, so their gate capacitance was well below that of the div2 clock devices, which switch 0.6 mA.

Fix: the dummy devices keep the div2 coupling capacitor, bias resistor and W/L, with source and drain tied to vss so the channel is inverted. The zero point is now within 0.23 deg of quadrature at every corner, and the tail is gone. Run: short trim deck at tt, 5 GHz (schematic).
