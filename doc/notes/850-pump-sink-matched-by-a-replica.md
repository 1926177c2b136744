# Pump sink matched by a replica

The sink was a plain mirror of the bias, so down differed from up by 3 to 7% over the window
(46 uA at ff, 125 C). That difference fell on the idle follower, whose output is only about
1.7 kOhm, and the idle node sat up to 78.7 mV from vctrl (pump runs 16 and 17).

The sink is now 14 fixed units on `vbn` and 7 trim units on a gate set by a replica branch.
The replica is a seventh of the pump: three up units with scaled copies of M15 and M43, and two
fixed plus one trim sink unit with copies of M44 and M17. Its node `rep` is held at vctrl by a
matching amplifier whose output current moves a diode that matches a sink unit, so down equals up at
the present vctrl. The amplifier has an nfet pair (folded, so its output can sit below the pair) and
a pfet pair, so one of them works at every point of the window. Its input devices are small (2 and
4 um), because every gate on vctrl shows in the loop filter's fit.

The up source units are 32 um wide in place of 16 um (with their mirror, M4 and M6, the replica's
units and the trim diode's feed), which lowers their saturation voltage. In scratch runs at ff, 125 C,
1.89 V that took the static offset at the window top from -15.0 to -9.5 ps (-10.8 to -3.0 ps at tt,
125 C, 1.71 V). Up switches twice as wide gave the source more room too, but moved the static offset
at the top to -22.0 ps, so they were not kept.

## What is left: the follower's own offset

With the currents matched (mismatch under 1% everywhere), the idle node sits where the follower puts
it, about +18 mV from vctrl at 0.35 V and -15 mV at the window top, so `pump_idle_offset` (10 mV) is
not met (15.6 to 29.1 mV, pump run 21). At 0.35 V the same offset gives the switched nodes about
9 fC a cycle, so `static_phase_offset_low` is missed too (-28.4 to -16.2 ps, lock detector run 14). The offset comes from the follower's drain voltages: the input device's drain sits near
vdd - Vsg while the diode-connected device's drain is the idle node itself.

A follower with every device at L 2 um (W 16 and 32 um, tails 120 uA) met the row at every corner,
temperature and supply (6.4 to 9.3 mV, pump run 20), but its 2 pF of input gates hang on vctrl. They
are bootstrapped below the follower's bandwidth and not above it, so vctrl's impedance no longer
looks like R, C1 and C2, and the filter fit missed by 24% (limit 5%). The model then cannot be
fitted, so this follower was not kept. The fit's worst miss on the same sweep (tt) for the versions
tried:

| Follower input pair / mirrors | Pass switches from out | Idle offset at tt | Filter fit, worst |
|---|---|---|---|
| L 0.5 / L 0.5 (kept) | 1 and 2 um | +17.8 / -15 mV | 4.3% |
| L 0.5 / L 2 | 1 and 2 um | +16.5 / -12.6 mV | 4.4% |
| L 0.75 / L 2 | 1 and 2 um | +10.7 / -10.3 mV | 5.2% |
| L 1 / L 2 | 1 and 2 um | +7.9 / -10.0 mV | 6.1% |
| L 2 / L 2 | 8 and 16 um | +6.9 / -8.8 mV | 24.1% |

The way on is a follower whose drains do not move with the idle node (cascodes on the pair, biased
from the idle node), or one whose input does not hang on vctrl. The figures of the committed cell are
in the pump runs record (pump run 21 and lock detector run 14).
