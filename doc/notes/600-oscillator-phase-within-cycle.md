# Model oscillator's phase ran unevenly within each cycle

The fitted oscillator is two states rotating at w = 2 pi fvco/32. To write out each feedback edge
on a coarse time grid we first read the time of the last rising edge from the states themselves
(t minus the state angle over w). At tt with the scratch fit of the first runs (`runs/model.md`,
runs 1 and 2), that estimate swung by 80 ps within every cycle at 40 ps steps, 20 ps at 10 ps steps
and 143 ps at 100 ps steps, twice a cycle and largest at the top and bottom of the swing. The
orbit stayed a circle (radius 1.0007), and a radial-only amplitude pull in place of the first
damping on y alone changed nothing.

The swing is the Newton tolerance. With reltol = 1e-3 ngspice accepts each step once the states
move by less than 1e-3 of their value, and the accepted error has the same sign in each quarter
of the swing. With reltol = 1e-6 the swing fell to 0.36 ps. The rising edges themselves are not
affected: the states cross zero at the same point of every cycle, and the frequency over whole
cycles matched the table within 8 ppm at 10 ps steps.

So we do not read phase from the states. The closed deck writes ref and fb at every time point to
`edges.txt`, where the rising edges are resolved to about 1 ps (notes, steps over the edges), and
everything else on the tstep grid to `closed.txt`, which keeps a 24 us run near 35 MB per file.
The decks keep ngspice's default reltol, because 1e-5 cost 16% more CPU and still left 20 ps.
