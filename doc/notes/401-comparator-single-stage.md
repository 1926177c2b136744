# One preamplifier stage left too much latch offset

With one resistively loaded stage (gain near 9) and output offset storage, a mismatch sample at tt (kit mismatch on, fixed seed, schematic) still decided wrongly at +0.3 mV.
The stage cannot give more gain at its headroom, so the StrongARM offset of some 10 to 20 mV was divided by only 9.
The fix adds a second identical stage with its own storage capacitors and switches, for a total gain near 64 at tt (43 at ss), and enlarges the latch input pair to W=4 L=0.5 and its cross-coupled pairs to W=2 L=0.3.
