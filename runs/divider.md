# Divider runs

Schematic runs of the I/Q divider and the feedback divider. CPU is ngspice user time. Passives are
the kit's resistor and capacitor corner (low, typical or high) against the process corner of the
transistors.

Runs 3, 4 and 6 to 8 used scratch decks outside the repository. The chain deck is the `divider` bench's
circuit (bias cell, VCO band 8 at 8/17 of vdd, `div2_iq`, `iq_trim` at code 16, `iq_buf` into 50 fF a
side, the detector with `en_det` low, `div2`, `cml2cmos`, `tspc_div8`) run from enable for 300 ns on
a 4 ps step, judged over its last 15 ns. The source deck has the same circuit with the VCO replaced by
a 5 GHz sine of the given amplitude a side about 1.0 V through 86.5 Ohm a side (half the tank's 173 Ohm
at the taps), the bias enabled from the operating point, 40 ns on a 4 ps step, judged over its last 15
ns: the I outputs must toggle at half the clock with more than 0.3 V peak to peak differential, and the
feedback clock, where it has three edges, must read 32 clock cycles. 0.27 V a side is the smallest tank
swing of the VCO benches (0.527 V differential peak).

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| 1 | `signoff sim ... divider --corner ss --at temp=125 --at vdd=1.71,1.89 --at passives=-1,1`, circuit before the mend | low passives: ratio 25.417 and 25.605, smallest output swing 0.0376 and 0.1222 V at 1.71 and 1.89 V, both rows missed; high passives: ratio 32, swing 0.529 and 0.591 V | 453 s |
| 2 | chain deck, ss, 1.71 V, 125 C, low and high passives, before the mend | low: outputs at balance, tank 1.104 V peak to peak differential, feedback at 201.7 MHz (25.5 tank cycles), tail node 0.189 V, supply 17.00 mA; high: 0.532 V peak to peak a side, ratio 32.00, tail node 0.237 V, 14.05 mA | 460 s |
| 3 | chain deck before the mend, 125 C unless given | tt, typical, 1.71 V: failed (27.35 tank cycles a feedback cycle); ss, typical, 1.89 V: failed (28.66); ff, low, 1.89 V: failed; tt, low, 1.89 V: failed (24.70); ss, low, 1.89 V, -40 C: divides | 1150 s |
| 4 | source deck before the mend, tt / ss / ff, low / typical / high passives, 1.71 / 1.89 V, -40 / 125 C, 0.27 and 0.15 V a side | at 0.27 V 11 of 36 fail: low passives at 125 C at every process and supply, typical passives at 125 C at tt and ss at both supplies, and ss, low, 1.89 V, -40 C; at 0.15 V 19 of 36 fail | 1390 s |
| 5 | operating point of `div2_iq` and `div2` with the bias cell, clock inputs at balance, 36 conditions, before the mend | tail current 1.88 mA (ss, low, 1.71 V, 125 C) against 1.35 mA (high); loads 351 against 464 Ohm; hold pair gm R at balance 1.22 against 1.40, 1.22 to 1.59 over the 36 conditions; tail device at the edge of saturation at 125 C in every case | 16 s |
| 6 | source deck, ss, low, 1.71 V, 125 C, 0.27 V a side, the bias cell's `ib_div` to `div2_iq` replaced by a fixed reference | 14 uA: no swing; 18 and 22 uA: divides (0.60 and 0.76 V differential); 26 and 30 uA: balanced, fails; the bias cell gives about 27 uA here | about 90 s |
| 7 | operating point as in run 5, hold pairs W=20 (nf 5), track pairs W=12 (nf 3) | hold pair gm R at balance 1.64 to 1.99 over the 36 conditions (ss, low, 1.71 V, 125 C: 1.64) | 16 s |
| 8 | source deck at tt typical 1.71 V 125 C and ss low 1.71 V 125 C, 0.27 and 0.2 V a side: loads 1.8 / 2.6 / 3.0 um long, hold W 8 / 20, track W 12 / 24, tail W 100 / 180; then the ten hardest conditions of run 4 at 0.27 and 0.15 V: clock bias from a replica at the clock pair's density, clock pair W 24 and 36, tail W 280, hold W 16 / 20 / 24, hold W 16 with track W 12, hold W 16 with loads 2.6 um, hold W 20 with track W 12 | only hold W 20 mended both first cases at both amplitudes (loads 3.0 um mended tt and ss at 0.27 V only); on the ten conditions hold W 20 and 24 and hold W 20 with track W 12 failed none, the others 4 to 16 of 20 | not recorded |
| 9 | source deck, hold W 20 with track W 12, 36 conditions | 0.15, 0.27 and 0.4 V a side at 5 GHz: 0 of 108 fail; 0.2 and 0.27 V at 4.4 and 5.6 GHz: 0 of 144 fail; at 0.1 V a side the low passives at 125 C still fail | not recorded |
| 10 | the model fit's I/Q deck (5.0 GHz through 86.5 Ohm, 0.6 V differential peak, codes 16, 24 and 8) before and after the mend | trim step 0.438 / 0.421 / 0.397 deg a code at tt / ss / ff before, 0.435 / 0.421 / 0.396 after; 0.392 at ss, low, 1.71 V, 125 C after (no division there before); I duty 50.00% at every case; error at code 16 within 0.09 deg | not recorded |
| 11 | `signoff sim ... divider -j 8` after the mend, 24 conditions of the rows | ratio 31.999 to 32.000, smallest output swing 0.4405 V (ff, high, 1.71 V, -40 C) to 0.6475 V, both rows met | 2871 s |
| 12 | `signoff sim ... divider --at passives=0` after the mend, typical passives at tt, ss and ff | ratio 31.999 to 32.001, swing 0.4578 to 0.6295 V | 1438 s |
| 13 | `divider` bench with the kit's mismatch, seeds 1 and 2, tt / ss / ff, low passives, 125 C, 1.71 and 1.89 V (scratch configuration with `samples = 2`) | ratio 32 in all 12 runs, swing 0.5135 to 0.6518 V | 1163 s |
| 14 | `signoff sim ... stress -j 8` after the mend | 1.9054 / 1.9086 / 1.9106 V at tt, 1.9061 / 1.9070 / 1.9091 V at ss, 1.9033 / 1.9125 / 1.9095 V at ff (-40 / 27 / 125 C), met; worst the band 3 bank switch, at ff and 27 C the divider's `xm7` | 1569 s |
