# A snapshot of the whole transistor deck does not restart it

The settle bench's twin run repeats the ten-cycle run's lead (about 55 ns, nearly half its CPU) only
to reach the step in the same state. ngspice 45 can save a stopped transient with `snsave FILE` and
load it into a deck of the same circuit with `snload DECK FILE`, so we tried to start the twin from
a snapshot of the ten-cycle run taken at its pause before the step, with the step set to zero in the
loaded deck.

On a small RC and RL deck this works. The run loaded from the snapshot follows an unbroken run to
0.2 uV, and `snsave` leaves the run that wrote it unchanged. Three things must be known to use it.

- The loaded deck must name the saved vectors in `.save` lines. A `save` command given after
  `snload` leaves the loaded run with one row.
- A breakpoint that stopped the saved run stays in force after `snload`, so `delete all` must come
  before `resume`. The same holds in the run that wrote the snapshot.
- `snsave` is skipped, with a warning, in a deck that holds XSPICE code models.

On the whole transistor deck at tt it does not hold. We stopped a pump-off chain pass at 0.6 ns,
saved it and ran on to 1.2 ns, then loaded the snapshot into the same deck and ran the same span.
At the restart point vctrl already differed by 0.8 mV, and by 1.2 ns it was 4.7 mV lower and the
taps 40 mV apart from the unbroken run. Some of the deck's state is not restored, and we did not
find which. The twin still runs its own lead from the presets.
