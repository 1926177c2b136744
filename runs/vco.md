# VCO runs

Schematic runs. CPU is ngspice user time.

| Run | Set-up | Outcome | CPU |
|---|---|---|---|
| vco_table, scratch driver | tt, bands 0 to 15 at three controls, before the amplitude loop | 48 points, 15 rerun, two still over 0.2 MHz after one rerun (rerun count then raised to three) | 267 s |
| vco_table, scratch driver | tt, bands 5 to 8, amplitude loop | 12 points, 11 rerun, every point within 0.2 MHz | 136 s |
| vco_startup, scratch driver | tt, band 7, before the amplitude loop | 170 ns from enable | 52 s |
| `signoff sim ... stress --corner ff` | amplitude loop, first detector sizes | 1.9499, 1.9448, 1.9467 V at -40, 27, 125 C (enable edge, note 653) | 624 s |
| `signoff sim ... stress --corner ff --at temp=125` | detector feed 12 kOhm | 1.989 V, missed (note 652) | 232 s |
| `signoff sim ... stress --corner ff --at temp=125` | coupling 5 um, vg 1.8 pF | 1.9605 V, missed (note 652) | 199 s |
| `signoff sim ... stress --corner ff` | detector bias 0.70 of vdd, enable through kit inverters | 1.945, 1.942, 1.935 V, met | 709 s |

Not run yet: the `vco` bench at any corner on the new circuit, `vco_temp`, `stress` at tt and ss, and the reach at ss (vco_reach_ss).
