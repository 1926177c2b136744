# Phase detector left its operating point with the pump pulling down

Loop run 4 (tt, schematic, `runs/loop.md`) started the whole transistor loop with the pump on, the
clamp off and vctrl preset to 0.868 V by `.ic`. In the first 5.6 ns, before the reference's first
edge, vctrl fell to 0.15 V at about 130 mV/ns, which is the 400 uA down current into the filter's
1.6 pF. The feedback then lagged by 400 ps, and 0.36 us after the reference step the loop was still
pulling that error in (65 ps peak to peak over the last 20 cycles, not locked).

The phase detector's two flip-flops have no reset input, and the operating point left the down
flip-flop set. Nothing clears it until the reference's first edge. The real part meets the same
state at every enable; in the plan it is harmless because ACQUIRE holds the clamp while the first
reference edges arrive.

The loop bench now does what ACQUIRE does: the pump is on and the clamp holds vctrl at its level
(0.841 V at tt, from the operating point) from the start, the reference starts in step with the
free-running feedback at that level, and the clamp lets go as the reference steps 0.1 ns ahead, at
about 100 ns. The outcome is run 5 in `runs/loop.md`, and the next failure is in the notes
(oscillator drift after start-up).
