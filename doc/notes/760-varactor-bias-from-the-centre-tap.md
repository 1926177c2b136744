# Varactor bias taken from the centre tap

The two larger varactor slices have their wells on `well_low`, an nfet follower of vctrl, and every
slice's gate is biased from `local` or `bias_low`. Before this change the follower (W=1, L=1, 50 kOhm
load, about 3 uA at tt) drew its current from `local`, and `local` came from the taps through two
7.3 kOhm resistors. An AC run of the cell alone at tt (taps held at 0.993 V, vctrl 0.917 V) puts
16.7 kOhm and about 1 pF of slice wells on `well_low`, a pole near 9.5 MHz (17 ns). The gate nodes,
AC coupled to the taps, are pushed along with their wells and give their charge back through
`local` and `bias_low`, whose sources (3.6 and 7.4 kOhm) carry all eight coupling capacitors; and the
follower's own current change moved `local` against the step. In the lag run (band 6, 50 mV behind
the filter's R and C2, 420 ns, scratch) the frequency reached 74 % of its share of vctrl's step at
50 ns, 90 % at 100 ns and 96 % at 150 ns.

The cell now has a `ctap` port. The follower's drain is on the centre tap, so its current no longer
moves the slice bias, and it runs at four times the current (W=4, load 12.32 um, 13.2 kOhm) at the
same current density, so `well_low` keeps its level and its pole moves to about 40 MHz (4 kOhm). The
divider `local`/`bias_low` hangs from the centre tap (1.9, 4.4 and 7.9 kOhm, 70 uA) instead of from
the taps: the same levels at tt (0.859 and 0.552 V against 0.861 and 0.553 V), 1.65 and 3.5 kOhm
source instead of 3.6 and 7.4 kOhm, and the two 7.3 kOhm resistors no longer load the tank. The same
lag run reaches 89 % at 50 ns, 96 % at 100 ns and 99 % at 150 ns, and a 1.5 us run settles at
137.2 MHz/V by 200 ns with no longer tail.

This alone did not bring the model's step response nearer the transistors' (settle bench at tt,
model_error_pct 34.61 against 30.36 before). Two other causes were found in that run:

- The whole deck started in lock is not settled when the reference steps. The tank starts from a
  40 mV kick, and the centre tap falls to 0.981 V and comes back through 0.994 V to 0.992 V over
  about 60 ns, while the frequency falls by about 2 MHz (scratch run of the deck with the pump off,
  250 ns). The chain passes were 26 ns and the step came about 30 ns after the start, so the first
  cycles after the step carried this drift. The passes now run 80 ns and the reference meets the
  last pass's feedback edges until the step.
- The model drew each band as two straight lines through its three points, 147.5 MHz/V at the lock
  point of band 6, while the curve is flatter at the window's centre (136.5 MHz/V from the lag run,
  132.7 MHz/V between two settled points of the VCO bench near the lock point). The model's curve is
  now two parabolas through the same three points that meet at the centre with the measured centre
  gain (`fit_mid_ratio`, the lag run's gain over the band's mean slope).

Runs: `runs/loop.md`, runs 27 to 35.

With both, the settle bench at tt read 29.99 % (run 35): model and transistors now give the same
phase error in every cycle within 2 ps, but the transistors' vctrl rises further. Between pump
pulses the transistors' vctrl decays towards the filter's zero node with 20 ns, where the filter's
C2 alone gives 15 ns: the pump's output, the window monitor and the varactor slices whose wells sit
on vctrl add about 0.7 pF to the 1.6 pF of C2 (AC run of the loaded node, 2.30 pF). The fit now
takes R, C1 and C2 from vctrl as the loop loads it, and the figure is 24.08 % (run 37). The loaded
C2 also costs the loop about 5 deg of phase margin (56.93 deg at tt, model run of the same change);
the filter's own C2 could be made smaller by that much to win it back, which has not been done.
What is left is that the transistors put 2 to 7 fC a cycle more charge on vctrl than the pump's
current times the phase error, growing with vctrl's deviation; its source is not found yet.
