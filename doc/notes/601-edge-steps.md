# Coarse steps jumped over the oscillator's fine-step window

The phase detector and lock detector are XSPICE, and an adc_bridge sees a crossing only at the
next time point, so each rising edge of fb and ref must fall on a fine step. The first oscillator
bounded the step to 1 ps while its x state was within -0.015 to +0.003 of the crossing. At 40 ps
steps x moves by 0.039 a step near the crossing, more than that window, so a step could land on
the far side of the edge with no fine step at all. With the band fixed and a scripted clamp (tt,
scratch fit, `runs/model.md` run 3) the locked loop showed -3.7 ps of static phase error and
1.5 ps peak to peak, against -0.4 ps and 0.3 ps at 20 ps steps.

Both the oscillator and the reference now bound each step to half the time left to the next rising
edge, down to edge_step (1 ps), and hold edge_step for 2 ps after it. At 40 ps steps the same run
then read -0.19 ps of static error and 0.24 ps peak to peak, with about nine extra steps an edge.
