# Amplitude loop rang after a set-point step

The new `amp_step` bench runs band 0 at the window top with coil Q 12, where the loop has the most gain, lets the swing settle from the presets, pushes 5 uA into the replica's output (level, a set-point step of about 12 mV, 4% of the swing) and follows the swing's envelope until it holds. With the tail and set-point changes of notes 840 and 841 but the old compensation (R14 20 kOhm, C14 0.8 pF), the swing rang at about 125 MHz for 30 to 40 ns:

| Run (schematic) | Step | Overshoot | Settling |
|---|---|---|---|
| ff, 125 C, 1.89 V, old compensation | 21.1 mV | 70.8% | 23 ns |
| tt, 27 C, 1.8 V, old compensation | 24.8 mV | 85.1% | 44 ns |
| ff, 125 C, 1.89 V, R14 5 kOhm, C14 3.2 pF | 22.4 mV | 0.4% | 10 ns |
| tt, 27 C, 1.8 V, R14 5 kOhm, C14 3.2 pF | 23.8 mV | 0.1% | 5 ns |
| ss, -40 C, 1.71 V, R14 5 kOhm, C14 3.2 pF | 26.3 mV | 0.8% | 40 ns |

By hand the loop's flat gain above its zero was 7 to 18, against poles near 29 MHz at pbias and 12 to 50 MHz at pcas, so it crossed among them. C14 went from 0.8 to 3.2 pF and R14 from 20 to 5 kOhm, which keeps the zero at 9.9 MHz and cuts the integrator's gain to a quarter, so the loop now crosses well below those poles and settles as one pole. The swing stays within 0.21% peak to peak over the last 40 ns after each step, with no sustained modulation.

Starting from ctl at ground, as M29 held it before, the amplifier's 40 uA would take about 80 ns to charge the four times larger C14 to the 0.9 to 1.1 V where ctl settles (hand estimate), with the tail off meanwhile. M29 now presets ctl, and ci through R14, to vpre (0.45 of vdd) while enable is low, from a new tap on the amplitude reference divider: R13 (120 um) became R13 (42.9 um) and R15 (77.1 um). M29 stays an nfet driven by en_b, because vpre is about 0.77 V at 1.71 V and a pfet driven by en would have only that much Vsg at ss and -40 C. The tail stays off until enable through M10 and M2. The bench presets of ctl and ci (`rough_presets`) went from vdd - 0.6 V to vdd - 0.8 V, where every corner settles.
