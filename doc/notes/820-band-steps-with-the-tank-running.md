# Band steps with the tank running

The tuning table now comes from stepped runs. Each run starts the tank once from the kick and the
presets, dwells 40 ns in its first band and then steps the band code with the tank running, so the
loops, the slice bias and the centre tap carry their state from band to band. The band bits move
along 1 ns raised cosines. A band is judged on the last 6 ns of its dwell, split into two 3 ns
windows as before, and a band whose windows differ by more than 0.2 MHz dwells 4 ns longer, up to
15 times, or the run fails.

Two things went wrong on the way.

A step that turns a bank unit off leaves its drains at ground, and they recharge to the centre tap
through their 36 kOhm feeds: about 3, 6, 12 and 24 ns for the units of 1, 2, 4 and 8. Stepping down
from band 15 releases the unit of 8 at band 7, so the runs step up, which never releases it. Stepping
up still releases the unit of 4 at the step from band 7 to 8, which also moves the most charge
between the taps and the bank, and there the drift rule was fooled. At tt the step needed six
extensions at the window centre. At the window top at tt and at the centre at ff, band 8 passed at
once, 6.3 and 5.2 MHz below the point runs, because the frequency rang with about 1.5 MHz amplitude
and the two windows sat on either side of its trough (ff, 1 ns frequencies 5045.7, 5044.0, 5042.6,
5042.7, 5043.9 and 5045.4 MHz over the judged span). The runs are now cut wherever a step would
release the unit of 4 or 8, so bands 0 to 7 and 8 to 15 are two runs, each with its own 40 ns lead.
The worst difference from the point runs at tt then fell from 6.29 to 1.25 MHz.

Descending steps also aborted in the very first step, with "Timestep too small; time = 4e-08,
timestep = 5e-24" at the band source's PWL corner (note 821).

| Run (schematic, tt, window centre, scratch) | Band 8 | Against the point runs |
|---|---|---|
| one run through bands 0 to 15 | 4894.166 MHz after six extensions | -1.93 MHz |
| one run, 60 ns a band | 4894.669 MHz | -1.43 MHz |
| band 8 alone for 300 ns | 4894.788 MHz | -1.31 MHz |
| bands 8 to 15 as a run of their own | 4895.106 MHz | -0.99 MHz |

The point runs themselves read high. Against a 300 ns run of the band alone they read 1.70, 1.31 and
0.58 MHz high in bands 0, 8 and 15 at tt, and against the stepped run with 60 ns a band 0.2 to
1.4 MHz high in every band, because a 16 ns point from its operating point cannot see the slow
creep of the loops.
