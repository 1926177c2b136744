# Centre-tap amplifier was starved by its own tail

The centre tap is held by the common-mode amplifier in `vco_core`: a pfet pair (M14 on the sense
divider, M15 on the reference) with an nfet mirror load, whose output `vgb` biases the pair's gates
through R2 and R3. Its tail M13 was a regular-threshold pfet on `pbias`. Since the tail reference
moved to lvt devices (note 840), `pbias` sits only 0.6 to 0.9 V under vdd, under M13's threshold, so
the amplifier had almost no current. In a scratch start-up from enable at tt (band 7 at 0.85 V, Q 11,
300 ns, schematic) the centre tap settled at 0.840 V against its 1.000 V target, the mirror's node
`ota_d` read 0.068 V and `otas` was still charging at 1 mV/ns. The benches preset the centre tap at
1.0 V, where it held only because nothing could move it.

## Fix

| Device | Before | After |
|---|---|---|
| M13, tail | pfet_01v8, W 72, L 0.5 | pfet_01v8_lvt, W 30, L 0.5, 5 fingers (160 uA at tt) |
| M14, M15, inputs | pfet_01v8, W 80, L 0.5 | pfet_01v8_lvt, W 80, L 1 |
| R4 / R5, sense divider | 99.54 / 49.29 um (one third) | 74.4 / 74.4 um (one half) |
| R6 / R7, reference | 220.14 / 49.29 um | 196.16 / 74.85 um (target 1.000 V at 1.8 V) |
| C16, across R4 | none | 14 x 14 um MIM (0.39 pF) |

Each step came from a failure of the one before (scratch runs, schematic):

- An lvt M13 alone brought the centre tap within 3.6 mV of its target at tt, but the regular inputs
  need about 1.15 V of Vsg with their bulk at vdd, so `otas` sat at 1.48 V and at ss, -40 C and 1.71 V
  M13 had 0.17 V across it against a 0.21 V saturation voltage.
- lvt inputs at L 0.5 freed the tail, but their output conductance (53 uS) cut the amplifier's gain to
  17, and the centre tap ended 11 mV low at tt and 20 mV low at ff, 125 C. At L 1 the gain is 41.
- With the inputs at one third of the centre tap (0.33 V), lvt inputs left M14 in triode at ff and
  125 C. At one half the inputs sit where M13 and M14 both keep at least 0.13 V over their
  saturation voltage at ss, -40 C and at ff, 125 C.
- The loop then rang at about 8 MHz after start-up (phase margin 47 deg at tt). The sense node's pole
  (R4 parallel R5, 18.8 kOhm, with C3 and M14's gate, 0.4 pF) sat at 21 MHz. C16 equals that
  capacitance, so the divider is flat and the pole is gone.

## Loop by hand

Operating point at tt with `ctl` held at its settled 0.986 V (schematic, no oscillation):

| Quantity | Value |
|---|---|
| Amplifier Gm (M14) and output conductance (M15 + M17) | 0.83 mS, 20.4 uS, gain 41 |
| Sense divider | 0.5, flat with C16 |
| Pair gm (M11 + M12) and conductance at the taps | 81 mS, about 3.5 mS, gain 23 |
| Coupling capacitors C1 + C2, gate feed R2 parallel R3 | 7.1 pF, about 1.3 kOhm |
| DC loop gain | 0.5 x 41 x 23 = 470 |

The coupling capacitors sit across the pair from gate to drain, so the amplifier's output sees them
multiplied by the pair's gain, about 170 pF with C5. Against 49 kOhm that is the dominant pole, at
19 kHz. Above about 0.7 MHz R2 and R3 isolate that capacitance, but the pair's own gain then falls
with the same time constant, so the loop keeps one slope and crosses at Gm x 0.5 / (2 pi x 7.1 pF),
about 9 MHz. The poles left above it are C5 with the gate feed (about 63 MHz, -8 deg), the mirror
(gm of M16 over the two gates, 430 MHz) and the pair at the taps (above 1 GHz, with a right-half-plane
zero at gm / (C1 + C2), 1.8 GHz). That leaves about 78 deg of phase margin.

An AC run of the same operating point with the loop cut at M14's gate (M14 driven from a source at
the sense level, its gate capacitance left on the sense node) agrees:

| Corner, temperature | DC gain | Crossover | Phase margin | Gain margin |
|---|---|---|---|---|
| tt, 27 C | 396 | 6.8 MHz | 75.9 deg | 44.0 dB |
| tt, -40 C | 469 | 8.1 MHz | 75.5 deg | 44.0 dB |
| tt, 125 C | 278 | 5.6 MHz | 76.5 deg | 43.7 dB |
| ss, -40 C, 1.71 V | 561 | 6.9 MHz | 77.1 deg | 44.3 dB |
| ss, 125 C, 1.71 V | 362 | 5.3 MHz | 76.8 deg | 43.8 dB |
| ff, -40 C, 1.89 V | 439 | 8.8 MHz | 74.7 deg | 44.8 dB |
| ff, 125 C, 1.89 V | 203 | 6.6 MHz | 74.4 deg | 44.0 dB |

Without C16 the same run gave 47.2 deg at tt. The operating point has no swing, so these figures are
for small signals about the bias. The scratch start-ups from enable (band 7 at the window centre,
300 ns) showed no ringing at tt, 27 C, ss, -40 C and ff, 125 C, and the centre tap ended 4.4, 3.1
and 8.1 mV under its target (1.0006, 0.9506 and 1.0502 V). What remains is the amplifier's
systematic offset: the pair needs `vgb` 0.09 to 0.13 V under the mirror's diode in oscillation.

The target follows vdd (the reference divider runs from the supply), so it is 0.950 V at 1.71 V and
1.050 V at 1.89 V.

In the benches on the presets from enable (schematic, runs/vco.md) the centre tap ends 5.74, 4.74
and 8.67 mV under its target in `vco` at tt, ss and ff, and 5.40 and 4.09 mV under it in `vco_temp`
at tt, -40 and 125 C. Over the tuning table's judged spans it stays within 3.22, 7.37 and 1.34 mV of
the start-up's value.

At ff Kvco at the window centre now reads 144.7 to 212.5 MHz/V against 125.6 to 182.3 MHz/V before,
because the varactor's bias hangs from the centre tap, which now sits at 1.043 V there. The block
fit and the loop's phase margin at ff take Kvco from this table, so they move with it.
