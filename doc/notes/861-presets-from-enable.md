# Bench presets that no run from enable reached

The tuning table, the range points of `vco_temp`, the amplitude step and `vco_settled_nodes` (which
presets the settle and loop decks) started their slow nodes from `rough_presets`, a fixed guess with
the centre tap at 1.0 V. With the amplifier starved (note 860) the centre tap held wherever it was
put, so every bench read the tank at 1.0 V while a start-up from enable settled at 0.84 V at tt,
0.87 V at ss and 0.78 V at ff (scratch start-ups of band 7 at the window centre, schematic, 250 ns).
At the same band and control the frequency differed by about 13 MHz at tt.

Every preset now comes from a run from enable in the same bench:

| Bench | Preset source |
|---|---|
| `vco` | the start-up case of band 0 at the window top (Q 10), run on until the centre tap holds |
| `vco_temp` | the start-up case of band 15 at the window bottom (Q 10), run on until the centre tap holds |
| `amp_step` | no presets: the run itself starts from enable and steps once the swing and the centre tap hold |
| `vco_settled_nodes` | a start-up from enable at the asked band and control (Q 11) that runs until the swing, the centre tap and the frequency hold |
| `vco_table` without presets | its own start-up from enable, band 7 at the window centre (Q 11) |
| `stress` | runs from enable, as before |

A start-up runs on from 100 or 120 ns in 20 ns steps until the swing is within 10% of its final
level and the centre tap moves less than 1 mV between two 10 ns windows, 400 ns at most. The
presets are the slow nodes' averages over its last 2 ns. The presets of `vco` and `vco_temp` come from
another band, control or Q than the stepped runs they start, as the old guess did, and the runs'
lead dwell and extension rules take up the difference. The figures `ctap_error_mv` (centre tap less
its target at the end of the start-up) and, in `vco`, `table_ctap_offset_mv` (largest offset of the
table's centre tap over a judged span from the start-up's) show how near they are.

The cost is the start-up's longer run. From enable the amplitude loop takes 260 to 280 ns at tt and
320 to 340 ns at ss to hold the swing within 0.1% over 10 ns, where the old presets put it there at
100 ns. `amp_step` now checks up to 40 times before the step (500 ns), and it went from about 70 to
225 to 250 s of CPU a condition on this shared machine (runs/vco.md). `vco` and `vco_temp` take
their presets from start-up cases they ran already, so they pay only for those runs going on until
the centre tap holds (160 to 240 ns).
