# Matching loop: what went wrong on the way

Four versions of the matching loop failed before the one in `cp`. Each is a trap for the next change.

- Sensing the idle node itself in place of a replica. The loop then forced the idle branch to balance
  in the up-only and down-only states too, and drove the trim to its end (down 1.4 to 2.7 mA in the
  bench's down state). A replica that never switches is needed.
- Under the clamp the amplifier's input is the ladder tap, about 85 kOhm. The follower's input
  devices couple the idle node into that tap, and with the matching loop running the pair
  relaxation-oscillated at about 60 ns with 0.7 V on vctrl. The matching amplifier's tails are now
  switched off while `clamp` is high, so the trim rests at its diode level there.
- With 40 uA tails and 4 pF on `rep`, a 50 mV step of vctrl threw the trim gate from 0.69 to 0.41 V
  while the replica node caught up, and the idle node rang by 300 to 650 mV. The tails are now 20 and
  40 uA with 2 pF on `rep`, and the main trim gate is fed through 50 kOhm with 1.4 pF, so what the
  trim does while the replica catches up stays off the main sink.
- Tying the 2 pF on `rep` to out in place of ground let the replica follow a step at once, but it
  adds the matching loop to vctrl's impedance, so it was not kept.

The trim filter slows the pump's enable. Down comes within 10% of its final value 284 to 496 ns
after `en` rises (pump run 21), against 95 to 171 ns before (runs 10 and 16), so the enable run is now
800 ns long.
Under the clamp the trim sits at its diode level, so this does not lengthen the clamp start.
