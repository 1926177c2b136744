# Simulation cost of the delay behind clamp_late

The two-step release of note 882 took `clamp_late` from eight clkdlybuf4s50_1 cells behind `clamp`.
They are 64 of the cell's 143 transistors, and every deck that contains `cp` pays for
them at each time step. The lock detector bench went from 77 to 98 s a condition to 301.6 to 411.3 s
(lock detector runs 13 and 18 to 20), and the whole transistor loop grows by about 9%. The delay
itself needs no gain, only a few nanoseconds that track the corners about as well as the cells did.

The cells were replaced by an RC between two inverters. `clamp` drives its own inv_1 (x3), so the
delay does not depend on the 90 um of gates on `clamp_b`. That inverter charges a 200 fF MIM
(C4, 10 by 10 um) through a res_high_po of 0.35 by 7.8 um (R23), and an inv_1 (x4) on the RC node
gives `clamp_late`, with the existing inv_1 (x8) after it for `clamp_late_b`. The delay is now
six transistors, a resistor and a capacitor in place of 66 transistors, and the cell holds 83. At the release the RC node rises, so x4 switches on a slow rising
input. That costs a little crowbar current for about a nanosecond, once per release.

The length of R23 was chosen from scratch runs of the delay alone (pump run 36) and the delay was
then read in the bench's own release decks (pump runs 37, 39 and 40, schematic).

| Corner | -40 C, 1.71 V | -40 C, 1.89 V | 27 C, 1.71 V | 27 C, 1.89 V | 125 C, 1.71 V | 125 C, 1.89 V |
|---|---|---|---|---|---|---|
| tt, ns | 3.18 | 2.60 | 2.97 | 2.53 | 2.88 | 2.56 |
| ss, ns | 4.26 | 3.36 | 3.94 | 3.27 | 3.74 | 3.27 |
| ff, ns | 2.39 | 2.00 | 2.28 | 1.98 | 2.31 | 2.06 |

The eight cells gave 2.07 to 3.61 ns (pump run 34). The RC spreads a little more, because sky130
moves the resistor and the MIM the same way at a corner. Its shortest delay (1.98 ns at ff, 27 C,
1.89 V) is about as long as the chain's, and `pump_release_excursion` reads 3.29 to 6.43 mV over the
18 conditions against 2.84 to 6.05 mV with the chain. It rose by up to 1.11 mV at 13 conditions,
mostly at 27 and 125 C, and about as much at ss, where the delay grew, as at ff, where it shrank.
So the delay's length does not explain the rise, and we have not found its cause. We did not look
for the shortest delay that still meets the row.

The saving in CPU was smaller than the cells' share of the cell suggests. The lock detector bench
read 213.8 to 331.8 s a condition over the 18 conditions (lock detector runs 22, 24 and 25), with
every figure as before, so most of its time goes elsewhere. In the pump bench most of it is the 300 ns release deck
at a 20 ps step, and at tt the bench read 123.1 to 133.2 s a condition against 136.5 to 182.3 s
(pump runs 31 and 37, at a machine load of 7 to 31). We also cut the deck's lead-in before the
release from two reference periods to one and its tail past the 300 ns window from 21 to 2.5 ns,
which moved the excursion at tt, 27 C, 1.71 V by 0.016 mV and its CPU from 66.6 to 56.8 s
(pump run 38).
