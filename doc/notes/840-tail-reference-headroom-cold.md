# Tail reference ran out of headroom at the cold slow crossing

At ss, -40 C and 1.71 V the `bias` cell gives 13 uA, and the tail's reference branch (M6, M7, R1, M5) could not carry the current the amplitude loop asked for. With the loop off its limit (ctl forced to vdd, scratch operating point of `bias` and `vco_core` with the taps and centre tap held at 1.0 V), the tail stopped at 5.43 mA with M5's drain (pcas) at 0.185 V. The two stacked pfet_01v8 devices need about 1.35 V of Vsg there, so M5 sat in triode and the swing fell to about 0.45 V, where the loop had no control.

M5 went from 8 to 12 units (240 uA of reference at 20 uA in), and M6 to M9 became pfet_01v8_lvt at the same sizes. M8 and M9 follow M6 and M7, so the mirror still matches. The ceiling with ctl at vdd is now:

| Corner (operating point, ctl at vdd) | Before | After | pcas after |
|---|---|---|---|
| ss, -40 C, 1.71 V | 5.43 mA | 8.82 mA | 0.457 V |
| ss, 125 C, 1.71 V | 8.61 mA | 13.39 mA | 0.358 V |
| tt, 27 C, 1.8 V | 8.55 mA | 13.74 mA | 0.501 V |
| ff, -40 C, 1.89 V | 8.72 mA | 14.26 mA | 0.652 V |
| ff, 125 C, 1.89 V | 13.73 mA | 22.34 mA | 0.434 V |

The loop now holds the swing at the cold slow crossing with ctl near 0.93 V, about 0.8 V under the supply like every other corner. The higher ceiling at ff and 125 C is only reached before the loop acts, which is why ctl is now preset at enable (note 842) and `stress` was rerun from enable.
