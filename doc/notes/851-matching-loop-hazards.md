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
  while the replica node caught up, and the idle node rang by 300 to 650 mV. The main trim gate is now
  fed through 50 kOhm with 1.4 pF, and the 2 pF on `rep` goes to out in place of ground, so the
  replica node follows a vctrl step at once and the loop only trims what is left.
- The follower's longer devices put about 2 pF of gate behind the pass switches from out, which
  made the idle node lag a step by 10 to 25 ns. The pass switches are now 8 and 16 um.

The trim filter slows the pump's enable. Down reaches 10% of its final value about 320 to 370 ns
after `en` rises, against 95 to 170 ns before, so the enable run of the bench is now 800 ns long.
Under the clamp the trim sits at its diode level, so this does not lengthen the clamp start.
