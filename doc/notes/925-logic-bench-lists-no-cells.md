# The logic bench lists no cells once it fits nothing

The `logic` bench now closes its loops around the model at its design values (`model/design.spice`)
and runs no block fit, so it never includes `$SIGNOFF_NETLIST`. Its entry in `signoff/pll.toml`
still listed every leaf cell. The first run at tt after the change finished with 0 failures in 182
checks and 0 unknown outputs, but `signoff sim` gave both rows no value: a command bench that lists
cells must read the corner's netlist, or its figures are not taken as that circuit's.

The fix is in the configuration. The entry gets `cell = []`, as `logic_rtl` has, and its
`no_corners` reason names the design values in place of the fit at typical. Nothing in the bench
reads the netlist to satisfy the check, because the bench measures no circuit. The run of the same
code with that entry is in `runs/k3-model-logic.md`.
