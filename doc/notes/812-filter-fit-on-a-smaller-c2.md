# Filter fit on a smaller C2

With the filter's C2 at 0.6 pF (17.1 um square) the block fit stopped at tt (model run 25): its
model of vctrl's impedance, R in series with C1 beside C2, missed the AC sweep by 5.3% against its 5%
check. The miss sits at the top of the sweep. Up to 100 MHz the fit is within 1.4%, at 316 MHz it is
4%, and at 1 GHz 5.3%. The same sweep fits within 0.8% once a fourth element is added: about 0.13 pF
of vctrl's load (pump, monitor and varactor) sits behind roughly 1.5 kOhm, a pole near 800 MHz. Its
share of the node grows as C2 shrinks. With the old C2 of 1.61 pF it showed as a 2.9% miss. At ss the
0.6 pF filter still fitted (model run 24, 51.59 deg).

A scratch AC run of the same deck at tt with only C2 changed gave 4.2% for 21 um and 2.9% for
28.2 um, so C2 is now 0.9 pF (21 um). The model runs on it miss by 3.1, 4.2 and 4.3% at ss, tt and
ff (runs 26 to 28), which leaves little room. The loop acts below about 20 MHz, so a fit that
stopped its sweep near 200 MHz, or judged its error there, would describe the loop as well and allow
the smaller C2.
