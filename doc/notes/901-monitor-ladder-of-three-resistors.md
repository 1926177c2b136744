# The monitor's threshold ladder cost a seventh of every transistor loop run

`vctrl_mon` set its two thresholds from a string of 36 unit `res_xhigh_po` resistors. The kit's
model of that resistor carries a voltage-dependent body, an expression of the voltage across it,
which the simulator evaluates at every time step, so the string held 37 such bodies (with the bias
resistor) in every deck that carries the monitor. At a 4 ps step this was a large share of the whole
transistor deck's work for a block whose inputs move over microseconds.

## Fix

The string is now three resistors, vdd to ref_hi, ref_hi to ref_lo and ref_lo to vss (W 0.35 um, L
34.72, 79.46 and 26.41 um), with the bias resistor unchanged. Their lengths were solved on the kit
model for the taps of the 36-unit string: within 0.07 mV of it at tt, ss and ff and at 1.71, 1.8 and
1.89 V (1.356 V and 0.338 V at 1.8 V, 3.5 uA), schematic.

Scratch runs, same load, sign-off ngspice init, schematic of 703c1db with only the monitor changed
(CI record, runs 13 to 15): the settle bench's settling deck for 150 ns took 88.0 s of transient
analysis against 103.7 s, with vctrl equal to 0.5 uV and the feedback edges within 0.002 ps; the
whole transistor deck's pre-step run took 267 s against 334 s, with the same phase errors to 0.01 ps.
