# Down idle switch opened before the output switch closed

In the first pump drive, `dn_b` came from a single inverter on the flop output while `dn` went through a two-stage buffer, so the down idle switch opened about one gate delay before the output switch closed.
The sink node was left floating for that time, fell towards ground and then pulled extra charge out of `vctrl` on every cycle.
In the schematic dead-zone run (pfd and cp at tt, out held at 0.85 V) the net charge at zero phase offset moved by 42 fC per cycle when this was fixed.
The fix takes `dn_b` from a NAND of the flop output and `dn`, so it falls only after `dn` has risen and rises before `dn` falls.
The same run then gives 0.7 fC per cycle at zero offset (1.2 fC at ss, 2.0 fC at ff).
