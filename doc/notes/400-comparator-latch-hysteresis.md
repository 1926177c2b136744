# Comparator held its first decision

The first comparator had a NAND set-reset latch straight on the StrongARM outputs. In the comparator dev deck at tt (schematic, no mismatch) it kept `out` low for every input after auto-zero, and the latch chose the low side even with +4 mV at its inputs.
The NAND gates load the two StrongARM outputs with gate capacitance that depends on the held state, so the previous decision became an offset of several millivolts in its own favour.
The fix puts an inverter on each StrongARM output and drives a NOR latch from the inverters, so both outputs see the same load whatever is held.
The same deck then decided every step from 1 mV down to 3 uV correctly.
