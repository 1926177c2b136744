# Static phase error of the locked loop

The first whole transistor loop run that locked (loop run 7, tt, schematic) settled with the feedback 17.2 ps ahead of the reference. In lock the pump's charge must sum to zero over a cycle, so any net charge Q that the phase detector and pump deliver at zero offset is cancelled by a phase offset of about -Q / Icp. We split Q into its causes with `benches/lockdet_offset.sp`: pfd driving cp into the loop filter, the reference and feedback through 50 Ohm, vctrl started at the loop's lock point (0.934 V), and the charge through the pump's output integrated over four cycles at zero offset and with the feedback 20 ps late. These were scratch runs at tt on the first-cut cell (recorded in the pump runs file).

| Cause | How it was found | Charge a cycle | Static error |
|---|---|---|---|
| Unequal currents | down 401.3 uA, up 394.3 uA at 0.934 V (`pump` bench sweep), times the 330 ps for which up and dn are both high | -2.3 fC | +5.9 ps |
| Phase detector outputs and switching | the rest of the charge with 50 ps edges on both inputs. The reset ends both pulses within 1 ps, but the up switch's gate (up_b, one inverter after the flop) is low for 369 ps while the down switch's gate (dn, a two-stage buffer) is high for 343 ps. Make-before-break sharing with the idle branch, switch charge and charge sharing with the idle node (25 mV below vctrl) take most of that back | +3.7 fC | -9.5 ps |
| Feedback edge | the TSPC divider's output rises in 88 ps into pfd and lock_det, against 50 ps on the reference | +3.4 fC | -8.8 ps |
| Leakage | pump output current with both switches idle, 0.03 nA, over a 6.4 ns cycle | 0.0002 fC | below 0.01 ps |
| Sum | same run with the 88 ps feedback edge | +4.8 fC | -12.4 ps |

So the loop's static error came mostly from the longer up switch pulse and the slower feedback edge, partly offset by the down current being 1.8% larger. The phase error is read at vdd/2 on both pins, while the phase detector's flip-flop answers a slow clock edge later, so the offset moves by about -0.2 ps per ps of the feedback's rise time (+6.5 ps at 20 ps, -30.7 ps at 200 ps). The remaining -4.8 ps of the loop's -17.2 ps was not run down. The loop had vctrl ripple from the oscillator and the divider's own edge shape, which the bench does not have. Leakage plays no part at any corner. The largest output leakage is 136 nA at ff and 125 C, which is 1.4 ps.

With the repaired pump (notes, pump switch headroom) the same run gives +3.1 ps, of which the unequal currents are +6.2 ps and the rest -3.1 ps. Away from the centre the idle node's offset adds charge sharing of the same sign as the current difference. At tt with a 90 ps feedback edge the static error is -37.3 ps at 0.35 V (idle 46 mV above vctrl, up 11 uA above down), +2.9 ps at 0.934 V and +18.3 ps at 1.35 V (idle 37 mV below, down 16 uA above up). The `lockdet` bench prints the figure at the window centre, -1.2 to +9.4 ps over the three corners and both temperature ends.
