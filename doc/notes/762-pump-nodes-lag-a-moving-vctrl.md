# The pump's own nodes lag a moving vctrl

The fitted model answers a 100 ps reference step with about a fifth less vctrl deviation than the
transistors (`model_agreement` 24.08 % at tt, 20.95 % at ss), although the phase errors of the two
agree within 2 ps in every cycle.

Cause, from a scratch run of the ten-cycle deck with zero-volt sources on every branch of vctrl
(loop run 40): the extra charge comes from the pump. In lock it gives about 1.9 fC a cycle more than
400 uA times the phase error. After the step its idle node falls behind vctrl (offset 8.0 mV in lock,
14.6 mV one cycle after the step) and its two source nodes move about 40 mV and take more than ten
cycles to recover, and the pump gives a further 1.7 to 2.8 fC a cycle. The model's pump takes its
idle offset from DC points, so it has none of this. The filter, the monitor and the varactor cell
take what the pump gives; the varactor cell takes about 0.4 to 0.7 pF times vctrl's change in each
cycle, on top of the 0.23 uA it gives back in lock.

Fix, not yet made: either give the model's pump the measured lag (a charge per pulse that follows
vctrl's rate of change, fitted from a pump run with vctrl stepped), or widen the idle amplifier's
bandwidth so that the pump's internal nodes keep up with vctrl. `model_agreement` stays pending.
