# Pump enable under the clamp

The pump still takes 77 to 171 ns from `en` to both currents within 10% (`pump` bench, schematic, every corner at -40 and 125 C), and the down sink still comes up 21 to 45 ns after the up source (notes, pump enable surge). The control logic now keeps the pump on under the clamp from BIAS onward, so we measured what the enable does there.

With the clamp already settled, raising `en` lifts vctrl by 556 to 640 mV at its peak. The clamp cannot stop it, because its amplifier sinks at most its own tail current (120 uA while clamped) against the 250 to 650 uA of the up source. It brings vctrl back within 10 mV of its level in 77 to 385 ns (385 ns at ss and -40 C).

In the sequence the logic actually runs, the pump's enable rises together with the bias and the clamp, from a discharged filter. The kick then falls inside the clamp's own start-up, and vctrl reaches the clamp level within 10 mV after 0.62, 0.87 and 0.42 us (tt, ss, ff) and at most 0.99 us (ss, -40 C). The clamp level is 0.2 to 8.5 mV below the window centre.

So the open item of the enable surge is harmless, provided that BIAS lasts longer than 0.99 us with margin and the pump's enable never rises outside BIAS. The cell was not changed for it. Keeping the mirrors biased while the pump is off would need the switches steered into the idle branch while `en` is low, which adds gates in the switch drive that sets the static phase error.
