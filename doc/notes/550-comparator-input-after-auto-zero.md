# Comparator input disturbed for 50 ns after auto-zero

The fit's comparator run drives the comparator through a copy of the averager's last stage (res_high_po 0.35 by 39.2 and a 11.2 um square MIM on each input), auto-zeroes it for three cycles of clk_cfg and then ramps the differential input by 50 uV a decision.
At the first decision after `az` falls (6.5 ns later) the input held on the comparator's pins was 2.7 mV away from the ramp, and the error fell to 0.97, 0.37 and 0.16 mV over the next three decisions, a time constant of about 13 ns (tt, schematic).

The input switches of the preamplifier (W=1, L=0.15 pfets) change state when `az` falls, and their channel charge lands on the averager's output node, which has about 36 kOhm and 0.25 pF behind it.
At the detector's 2.9 mV/deg, 2.7 mV is about 0.9 deg, so a decision taken in the first 50 ns after auto-zero can point the wrong way.

We left the cell as it is.
The calibration must take its first comparator decision at least four clk_cfg cycles (51 ns) after `az` falls, which a trim search that waits for the averager to settle after each code does anyway.
The residual offset itself, read from the decisions after that, is -10 uV at tt, -24 uV at ss and +1 uV at ff (the run's 50 uV step, schematic).
