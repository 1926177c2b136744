# VCO bench points started without oscillation

In the first VCO bench run at tt, three of eight points (band 0 and band 15, vctrl changed with `alter` between transients in one ngspice run) came up with the centre tap at 0.2 to 0.27 V and no oscillation, while the same points solved alone gave 1.0 V and oscillated.

The operating point of each transient was solved from the end state of the one before, and Newton landed on a wrong solution (the varactor model also reported cosh overflows there).

The bench now sets band and control levels with `alterparam` and runs `reset` before every transient, so each point starts from a fresh operating point. The rerun of the same eight points oscillated at every point.
