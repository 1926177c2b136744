# Pump enable kicked vctrl by 0.45 V

The first whole transistor loop run (tt, schematic) held the pump off with the control voltage preset, then raised the pump's `en` 1 ns before the reference stepped ahead of the feedback by 0.1 ns. vctrl sat still for about 50 ns after `en` rose, then jumped from 0.88 V to 1.34 V over a few reference cycles, and the phase error swung to -150 ps. The loop had not locked after 330 ns (118 ps peak to peak over the last 20 cycles).

With `en` low the pump pulls its mirror gates to the rails, so after `en` rises the large L = 1 mirror gates charge from the 20 uA unit, and the up source reaches its current about 25 ns before the down sink (the cell's own turn-on figures are 100 ns up and 128 ns down). The difference is dumped onto the filter.

The loop bench now starts with the pump on from the operating point and steps the reference instead, which is also the plan's case (the clamp holding at the start came later; notes, phase detector start state). The cell itself is not fixed yet: ACQUIRE will see the same surge when it turns the pump on, which can trip the window flags. Keeping the mirrors biased while disabled and steering both currents into the idle branch would remove it. It is listed in the open items.
