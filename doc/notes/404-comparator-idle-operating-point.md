# Comparator output latch at its DC operating point

With `clk` and `az` held low from the start, the DC operating point puts the NOR latch at its balanced point, with `out` at 0.46 V and 133 uA from the supply at tt (comparator dev deck, idle instance, schematic).
The latch is symmetric, so the balanced point is an exact DC solution, and nothing in the idle state can pick a side.
In transient the latch falls to a rail within 5 ns and the supply current drops to 83 uA, so we have left the cell as it is.
A bench that needs a known `out` before the first decision must clock the comparator once.
