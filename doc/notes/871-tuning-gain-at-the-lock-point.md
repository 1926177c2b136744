# Tuning gain at the lock point, and vctrl per unit of charge

With the drift removed (note 870) the model and the ten transistor cycles agree on the phase error
but not on vctrl, which deviates about 25% more on the transistors. If the loop gain agrees, the
transistors either tune less per volt or put more vctrl on the filter per unit of charge.

## Tuning gain

The lock-band fit takes the centre slope of its curve from the lag run at the window centre (136.8
MHz/V at tt, run 52), and the curve gives 139.7 MHz/V at the lock point. The start of the ten cycles
measures a local slope of its own between two settled points of the VCO bench around the lock point,
127.2 MHz/V. The settle and loop benches now write a copy of the fit whose centre slope is set so
that the curve has the local slope at the lock point, with the window ends as fitted, and compare the
transistors with the model on that copy. The table's model is still run and printed
(`table_model_error_pct`). At tt the local gain took `model_error_pct` from 30.21 to 27.64 and the
phase agreement from 3.30 to 2.62% (run 53), so the gain explains about a tenth of the difference.
The `model` bench's own fit still takes its centre slope from the lag run.

## vctrl per unit of charge

Each bench prints vctrl's deviation against the phase error summed over the edges before each sample,
as one least-squares gain for the transistors and one for the model (`vctrl_per_phase_ratio`). With
the pump's 400 uA and the filter's 25.8 pF this gain is the pump current over the filter's
capacitance. At tt the transistors' gain is 1.245 times the model's on the local gain and 1.249 times
on the table's (run 53), so most of what is left lies in the pump and filter, not in the oscillator.
The fitted pump already carries its recovery charge (note 852), and the extra 25% of vctrl per unit
of charge has not been traced to a node. A scratch run with current probes on vctrl's branches, as
in loop run 40, on the repaired centre tap is the next step.
