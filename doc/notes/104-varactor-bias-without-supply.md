# Varactor slices could not reach the top of the control window

The varactor cell has no supply pin, so the only DC levels inside it are vctrl and the taps' DC of about 1.0 V. The kit varactor's C-V step sits near 0.3 V gate to well, and the slice wells must follow vctrl for the gain to be positive. With the gates biased from the taps and the wells at vctrl, every step falls below vctrl of 0.7 V, and the upper half of the window (up to 1.44 V at ff) would have no gain.

The upper two slices now have their wells one Vgs below vctrl, through an nfet follower whose drain runs from the taps' DC. It draws no DC current from vctrl, so the loop filter sees no leakage. With W=1, L=1 and a 50 kOhm load the follower drops 0.90 to 0.91 V at tt, ss and ff (operating point, vctrl 1.26 V), close to its zero temperature coefficient.

At ss the step still moves down against the window, so the gain falls from 170 to 120 MHz/V at the window top in band 0 (transient sweep of band 0, schematic, before the final varactor scaling).
