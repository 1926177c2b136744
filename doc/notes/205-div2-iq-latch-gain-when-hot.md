# div2_iq stopped dividing at 125 C with low passives

Seen: in the VCO chain from enable (bias cell, VCO in band 8 at the clamp level, `div2_iq`, trim at code 16, buffers into 50 fF, idle detector, feedback divider), `div2_iq` did not divide at ss and 125 C with the kit's resistors and capacitors at their low corner. Its outputs settled at balance, 37.6 and 122 mV peak to peak at 1.71 and 1.89 V, and the feedback divider free-ran at 25.4 and 25.6 tank cycles a feedback cycle (divider bench, divider runs 1 and 2, schematic). The same chain failed at 125 C with typical passives too, at tt and 1.71 V and at ss and 1.89 V (divider run 3). With a 5 GHz source at the low end of the tank's swing, 0.27 V a side through 86.5 Ohm, the path failed at 125 C with low passives at every process and both supplies, at 125 C with typical passives at tt and ss, and at ss, -40 C, 1.89 V with low passives. At 0.15 V a side it failed in 19 of the 36 conditions (divider run 4).

Cause: the latches' regeneration was too weak when hot. The bias cell's constant-gm current rises with temperature and with a low resistor corner, so the tail current at ss, 1.71 V, 125 C is 1.88 mA with low passives against 1.35 mA with high ones, while the loads fall from about 464 to 351 Ohm (operating point, divider run 5). The hold pair (W=12 at L=0.15) then runs at a current density where its gm/Id is low, and its gm R at balance falls to 1.22 against 1.40, with the track pair's drains loading the same nodes. Below a gm R of about 1.3 the pair cannot regenerate in a half period, the balanced state is stable, and the divider works only near its own resonance, as an injection-locked divider. A fixed reference of 18 to 22 uA in place of the bias cell's 27 uA divided again at ss, 125 C, low passives, so the excess current is what breaks it (divider run 6). The tail device sits at the edge of saturation at 125 C in every case that divides and in every case that fails, so the tail node is not the cause.

Fix: the hold pairs are widened from W=12 to W=20 (nf 5), and the track pairs narrowed from W=16 to W=12 (nf 3) so that the output nodes carry no more capacitance than before. gm R at balance is now 1.64 to 1.99 over tt, ss and ff, low, typical and high passives, 1.71 and 1.89 V and -40 and 125 C, against 1.22 to 1.59 before (divider run 7). The tail current and the loads are unchanged, so the swing and the power stay where they were. Of the sizes tried (hold 8 to 24, track 12 to 24, loads 1.8 to 3.0 um long, tail 100 to 280 um wide, the clock bias replica), only a wider hold pair mended every case (divider run 8).
