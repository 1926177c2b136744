# The model was compared on a drifting start

`model_agreement` compares the fitted model's answer to a 100 ps reference step with the ten
transistor cycles, and `model_agreement_tt` with the whole transistor loop. Both transistor runs
start from presets, and neither had settled when the reference stepped. At tt the phase error walked
by -0.53 ps a cycle over the last four cycles before the step (Whole transistor loop at tt, run 52),
and a twin of the same ten-cycle deck with the step set to zero went on from -3.3 ps at the step
edge to -7.2 ps ten cycles later while vctrl fell 2.9 mV. The model starts in lock, so the
comparison took the transistors' drift for part of their response. The centre tap was then preset at
1.01 V, where no start from enable settles (note 860), but with the presets taken from a start-up
from enable the drift is still -0.51 ps a cycle (run 56), so it does not come from the centre tap.
What is left is the pump, which is off in the chain passes and on in the locked run (note 831).

## Fix

Both benches now print the drift of the phase error over the last four cycles before the step
(`pre_step_drift_ps`, the least-squares slope through the last five edges). The settle bench pauses
its ten cycles at the step, and when the drift there is over 0.1 ps a cycle it starts a twin run
from the same presets with the step set to zero and subtracts it from the phase error and from vctrl
(`twin_subtracted = 1`). The twin is the same deck as the stepped run up to the step, so the drift of
the difference is zero, and the row then checks that the two runs share their start. The loop bench
gets no twin, because its run sets CI's wall time, so its drift row is the transistor loop's own.

The model is run stepped and unstepped from its own lock point and the two are subtracted, so both
sides are responses to the step alone. The phase-error response is compared as well as vctrl
(`phase_agreement_pct`, the largest difference in percent of the step).

| Run 53, tt, schematic and model | Phase error one cycle on | Ten cycles on | vctrl at most | model_error_pct | phase_agreement_pct |
|---|---|---|---|---|---|
| Transistors less the twin | 98.40 ps | 35.45 ps | 55.92 mV | | |
| Model on the table's gain | 97.49 ps | 34.19 ps | 44.19 mV | 30.21 | 3.30 |
| Model on the local gain (note 871) | 97.69 ps | 38.07 ps | 44.67 mV | 27.64 | 2.62 |

So the phase responses agree within about 3% of the step, and what is left is vctrl per unit of
frequency. The twin raises `model_error_pct` from 26.19 to 30.21 on the same waves, because the
twin's own fall of vctrl had hidden part of the difference.
