# Stale copies after the varactor's port and the model's curve changed

Two checks broke on copies of what had changed (CI runs of f66262f and 55eb682, 2026-12-22):

- The logic bench's `band_frequency` kept its own straight-line copy of the tuning curve after the
  model's curve became two parabolas with the measured centre gain. The `slow_slip` case then set
  its oscillator scale from the wrong curve, the loop could lock, and `railed_setup` read -0.002%
  against -0.10% (logic run 8). Fix: the bench takes the curve from `loopgain.vco_point`, which the
  lock point search and the loop gain also use (logic run 9, 0 failures).
- The planted fault `bank_drain_vdd` patches `circuits/vco.spice`, and its context held the
  varactor's instance line, which gained the `ctap` port. The patch stopped applying and the fault
  check failed. Fix: the patch's context line; the fault itself is unchanged, and a stress run on a
  patched copy at ff, 125 C still reads 2.713 V against 1.95. The CI runs of 64f1b95 and
  0f343e7 caught all three planted faults again.
