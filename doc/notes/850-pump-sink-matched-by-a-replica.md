# Pump sink matched by a replica

The sink was a plain mirror of the bias, so down differed from up by 3 to 7% over the window
(46 uA at ff, 125 C). That difference fell on the idle follower, whose output is only about
1.7 kOhm, and the idle node sat up to 78.7 mV from vctrl (pump runs 16 and 17).

The sink is now 14 fixed units on `vbn` and 7 trim units on a gate set by a replica branch.
The replica is a seventh of the pump: three up units with scaled copies of M15 and M43, and two
fixed plus one trim sink unit with copies of M44 and M17. Its node `rep` is held at vctrl by a
matching amplifier whose output current moves a diode that matches a sink unit, so down equals up at
the present vctrl. The amplifier has an nfet pair (folded, so its output can sit below the pair) and
a pfet pair, so one of them works at every point of the window.

With the currents matched, what is left is the follower's own offset, which came from its drain
voltages and ran from +18 mV at 0.35 V to -15 mV at 1.35 V (tt). Its devices are now L 2 um
(W 16 and 32 um, three each), which took it to about 7 mV, and its tails are doubled to 120 uA
because the longer devices load the idle node.

Up switches twice as wide (40 um, with 160 um series devices) gave the up source more room at the
window top and took the idle offset at ff, 125 C, 1.71 V from -10.1 to -8.3 mV there, but moved the
static phase offset at the window top from -10.8 to -22.0 ps (tt, 125 C, 1.71 V, scratch runs of
`lockdet_offset.sp`), so they were not kept. The up source units are 32 um wide in place of 16 um
(with their mirror, M4 and M6, the replica's units and the trim diode's feed), which lowers their
saturation voltage. In the scratch runs at ff, 125 C, 1.89 V that took the idle offset at the window
top from -10.5 to -9.3 mV and the static offset there from -15.0 to -9.5 ps (-10.8 to -3.0 ps at tt,
125 C, 1.71 V).

The figures of the final cell at every corner, temperature and supply are in the pump runs record
(pump run 20 and lock detector run 13).
