# Pump up and down currents split at the window ends when hot

The `pump` bench sweeps vctrl over the window (0.35 V to vdd - 0.45 V) with the pump fed from the `bias` cell's ib_cp and the filter on its output, and reads the up and down currents with the output held at each point. With the first-cut cell the larger of the two exceeded the smaller by 14.97% at ff and 125 C, and by 9.04% at tt and 125 C, against the 10% the control window allows. Elsewhere the worst was 3.1 to 6.6%. The idle node also sat up to 145 mV from vctrl at the window ends.

The failure came with the current, not with the process corner. The bias cell gives about 650 uA at ff and 125 C (finding F1 of the design review), and at that current the up switch (pfet 10/0.15) dropped 0.25 V at the window top and the down switch (nfet 4/0.15) 0.18 V at the bottom. With 0.45 V and 0.35 V of headroom, the source and sink mirrors were pushed out of saturation, so the up current fell by 12% towards the top and the down current by 11% towards the bottom.

We doubled both switch pairs (pfet 20/0.15, nfet 8/0.15). A cascode was not an option at these currents, since the bottom of the window leaves 0.35 V for the sink, its switch and any cascode. Four times wider switches matched a little better (5.6% worst) but their slower gate edges moved the static phase offset at tt from -3.6 to -53 ps, so we stayed at twice. The wider pfet switch needed its own drive stronger (inv_4 for up_b in `pfd`) to keep the up and down pulses equal. A larger sink (20/2 or 20/1) or a narrower one to centre the down current made no improvement.

The replica amplifier holds the idle node against the difference of the up and down currents, and the node's offset is about that difference over the amplifier's gm. Both amplifier halves now run at three times the current (60 uA tails, pairs and loads 3x), which took the worst idle offset from 145 to 77 mV. The clamp's extra tail current is unchanged, so the tails rise from 60 to 120 uA while clamped.

Runs of the `pump` bench (schematic) with the repaired cell:

| Corner | -40 C | corner's own | 125 C |
|---|---|---|---|
| tt, mismatch % | 3.99 | 4.11 | 4.93 |
| ss, mismatch % | 2.94 | 3.83 | 3.83 |
| ff, mismatch % | 5.34 | 5.34 | 6.26 |
| worst idle offset, mV | 44.7 (ff) | 51.4 (ss) | 77.4 (ff) |

The idle offset still matters for the static phase error away from the window centre (notes, static phase error).
