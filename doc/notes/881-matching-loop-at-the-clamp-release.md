# Matching loop thrown at the clamp's release

The matching amplifier's tails were switched off while `clamp` was high (note 851), so the trim sat at
its diode level and nothing held the replica node `rep`. It drifted to wherever the replica's up and
down currents balanced, 233 mV below vctrl at ss, -40 C, 1.71 V. At the release the amplifier came on
with that error at its input, threw the trim gate from 0.72 to 0.18 V, and the main sink sagged
through the trim filter for more than 300 ns. With the phase detector in lock, vctrl rose by 98 mV
over about 120 ns and was still 61 mV up 300 ns later (pump run 22, schematic). In the loop that
is a step of about 14 MHz at every entry to ACQUIRE, which the fitted pump does not have.

The matching amplifier's second inputs (M48, M53) now read `out` directly instead of `amp_in`, and
its tails are no longer switched. Under the clamp `out` is the idle node, driven by the follower from
the ladder, so the loop keeps `rep` at the idle node and the trim at its matched value, and the
release changes nothing at its inputs. The relaxation oscillation of note 851 came from the
amplifier reading the 85 kOhm ladder tap. `out` under the clamp is held by the follower, and the clamp
start and release runs settled at every condition of pump runs 31 to 33, with `rep` 4.4 to 9.9 mV
below vctrl at the release.

That alone left 15.9 mV at ss, -40 C, 1.71 V, from the release switching itself (next note).

| Figure (schematic) | Before (pump run 22) | Matching loop on out (run 23) | Committed cell (run 32) |
|---|---|---|---|
| rep less vctrl at the release, ss, -40 C, 1.71 V, mV | -233.2 | -3.6 | -4.4 |
| release excursion, ss, -40 C, 1.71 V, mV | 109.1 | 15.9 | 4.3 |
| clamp start from 0 V, ss, -40 C, 1.71 V, us | 0.365 | 0.947 | 0.948 |
| pump recovery, ss, -40 C, 1.71 V, ns | 21.9 | 15.5 | 15.5 |

The clamp start is slower (0.254 to 0.948 us against 0.365 to 0.621 us, worst at ss, -40 C, 1.71 V),
which we put down to the trim now following `out` up from 0 V while the clamp charges the filter. It
stays inside the 1.2 us of its row. The recovery after a vctrl step now meets its row at every
condition (9.1 to 15.5 ns), which we put down to the amplifier reading `out` without the switch in
`amp_in`'s path; this was not traced further.
