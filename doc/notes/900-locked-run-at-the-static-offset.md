# The locked run started at zero phase error, away from the loop's static offset

The locked runs of the `loop` and `settle` benches placed the reference on the last chain pass's
feedback edges, so the phase error started at zero. The phase detector and pump hold lock at their
static offset, a few ps away, so from the start the pump put a net charge into the filter each cycle
and the phase error walked towards that offset: -0.534 ps a cycle over the last four cycles before
the step at tt (`loop_pre_step_drift`, CI run of 703c1db). After the step the walk went on as a slow
tail, the frequency error over the lock window stayed above 10 ppm, and the whole loop ran to 129
cycles before it read locked, where its phase error had settled within 10 ps by 51 (read from that
run's waves by stopping them at each pause: 60 ppm at 84 cycles, 29 at 100, 9.7 at 128).

Scratch runs of the pre-step part of that run's deck, with the run's own presets and the sign-off's
ngspice init (CI record, runs 13 to 15), moved every reference edge by a fixed delay:

| Reference edges | Phase error at the last five edges before the step | Drift a cycle |
|---|---|---|
| on the feedback edges (as in CI) | -0.57 to -2.70 ps | -0.534 ps |
| 9 ps after the feedback edges | -9.10 to -8.76 ps | +0.084 ps |

So the walk is the static offset, about -7.8 ps at tt on the whole deck by interpolation, and not the
tank's slow nodes.

## Fix

Both benches measure the phase detector and pump's static offset at the fitted lock point in their
own run folder (`lock_offset/`, the lock detector bench's offset deck: phase detector, lock detector,
pump and filter, feedback 0 and 20 ps late, the charge a cycle interpolated to zero), beside the
chain passes, and print it as `lock_static_offset_ps`. The locked run's reference then meets the
last pass's feedback edges less that offset. The offset deck reads -5.72 ps at tt at 0.9261 V, about 2 ps short of
the whole deck's, and the settle bench's ten cycles at tt then drifted by -0.146 ps a cycle before
the step (Whole transistor loop at tt, run 58, schematic), so the twin still runs there
and `loop_pre_step_drift` stays open.

What is left of the difference is not the offset deck's 20 ps step (-5.66 ps at 4 ps), nor the bias
cell's other outputs (-5.72 ps with them loaded as in the whole deck), nor a leak on vctrl (with the
pump off, the filter's charge holds within 0.1 mV over each chain pass). A 0.7 pF capacitor on vctrl,
the loaded vctrl's fitted C2 less the drawn one, moves the deck to -6.46 ps (CI record, runs 15 and
16), so the vctrl load that the oscillator adds carries part of it. The rest was not found.

On the whole loop at tt (Whole transistor loop at tt, run 59) the drift before the step reads -0.146
ps a cycle and the phase-error response now agrees with the model's within 8.95% of the step, where it
read 14.08%. The run still reads locked only 129 cycles after the step, as before, because the
frequency error over the lock window falls slowly after the step itself (-57 ppm at 84 cycles against
-60 before), so the offset does not shorten the run.
