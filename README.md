# gunmetal-iq

gunmetal-iq is the quadrature transmit clock of a 10 Gb/s quarter-rate serializer on sky130. An
integer-N charge-pump PLL multiplies a 156.25 MHz reference by 32 to 5 GHz, and a CML divide-by-2
turns that into 2.5 GHz I and Q clocks for the serializer, with a 5-bit capacitive trim that removes
the I/Q phase error after lock. The oscillator is an LC VCO whose NMOS cross-coupled pair sits at the
taps of a 1:1 tapped coil, so the tank swings about twice the pair's swing. That buys phase noise
without stressing the pair. Everything runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

This is the first landing. Every analog block exists as first-cut transistors and the whole loop
locks on transistors at the typical corner. The control logic, the behavioural model, the noise
budget, the I/Q calibration benches and the drawn divider come next; `signoff/pending` lists them.

```
 refclk ──►┌─────┐ up,dn ┌────┐    ┌────────┐ vctrl ┌──────────────────────┐ taps ┌─────────┐ I,Q ┌────────┐ 2.5 GHz
 156.25M   │ pfd ├──────►│ cp ├───►│ filter ├──┬───►│ vco: coil, core,     ├─────►│ div2_iq ├──┬─►│ iq_buf ├──┬─► 50 fF a side
           │     │       └────┘    └────────┘  │    │ bank, varactor       │      └────┬────┘  │  └────────┘  │
           └──▲──┘                             │    └──────────▲───────────┘        iq_trim     │          iq_detector
              │ fb  ┌───────────┐ ┌──────────┐ │  vctrl_mon    │ band[3:0]                      │          comparator
              └─────┤ tspc_div8 ◄─┤ cml2cmos ◄─┴── div2 ◄──────┼────────────────────────────────┘
                    └───────────┘ └──────────┘                 │
           lock_det, refdiv2, bias                pll_ctrl (not built yet)
```

## Results

Every figure below comes from a schematic simulation in ngspice with junction areas and estimated
wire loads (no layout is drawn yet), run by the named bench through `signoff sim` or `signoff run`
at the named corner. None comes from the model or from an extracted layout.

All figures in this table come from the CI sign-off run of 2026-12-22 (`.ci/run` on a clean clone
of commit 609e1ec, `signoff run signoff/pll.toml`, verdict SIGNOFF OPEN); `runs/signoff.md` keeps
its whole table.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency (band 15, vctrl 0.35 V) | at most 4.90 GHz | 4.521 | 4.393 | 4.675 | `vco` | met, schematic |
| VCO highest frequency (band 0, vctrl vdd - 0.45 V) | at least 5.10 GHz | 5.419 | 5.300 | 5.556 | `vco` | met, schematic |
| Smallest overlap of adjacent bands | at least 10 MHz | 97.5 | 64.5 | 128.5 | `vco` | met, schematic |
| Largest voltage across two terminals of a device, at 1.89 V | at most 1.95 V | 1.910 | 1.909 | 1.915 | `stress` | met, schematic |
| Whole transistor loop locks from preset codes after a 0.1 ns reference step | 1 | 1 | | | `loop` | met, schematic (tt only) |
| Analog power of the locked loop | at most 36 mW | 26.0 | | | `loop` | met, schematic (tt only) |

The same runs also printed, for the design rather than against a row: Kvco from 112 MHz/V (band 15)
to 203 MHz/V (band 0) at tt, 91 to 158 at ss and 160 to 235 at ff; tank start-up in band 0 in
2.3, 3.1 and 1.5 ns (tt, ss, ff); over the last 20 reference cycles of the loop, 0.96 ps peak to
peak phase error and +7.4 ppm frequency error, settled 518 ns after the step, with a static phase
error of -17 ps. The bands that can lock reach 69.4 MHz up and 65.9 MHz down from the window
centre at ss, short of the 70 MHz the design review asks for (open, in `signoff/pending`). The
planted fault (the bank's off-state drains tied to vdd) is caught by the stress row: 2.347 V at ff
in a `signoff run --only faults` of 2026-12-22, and the CI run's fault check passed too.

![VCO tuning curves at tt](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock.png)

Both plots are drawn by `tools/plots.py` from the CI run's `vco` and `loop` folders (schematic,
tt).

The limits are the specification's. A row not listed here is not built yet and stands in
`signoff/pending`.

## Getting started

The machine must have the EDA tools of this kind of host on its path (ngspice, xschem, OpenVAF,
Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout) and the sky130A PDK under `$PDK_ROOT`.
`tools/setup.sh` installs the rest (Debian and PyPI packages). Then:

```
tools/setup.sh
make test loop CORNER=tt
```

`make test` is the test command: it runs the measurement code's unit tests with pytest.
`make loop CORNER=tt` builds the netlists and the Verilog-A models and runs the whole transistor loop
at typical. `make bench BLOCK=vco CORNER=ff` runs one block bench, and `make signoff` the whole
sign-off. CI (`.ci/run`) does all of this from a clean clone.

## Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits
(`signoff/pll.limits.toml`, a copy of the specification's rows) over the tt, ss and ff corners. Its
last line is the verdict, and only SIGNOFF PASS is signed off. While rows or parts are still open,
it ends with SIGNOFF OPEN, and `signoff/pending` says what is open and why.

## Run time

The CI run of 2026-12-22 took 2471 s (41 minutes) wall on this 8-core machine, with the three
corners of each bench run side by side. The `loop` bench dominates: its ngspice runs took 2403 s of
CPU (R9 of the design review; its time-out is 60 minutes). The `vco` bench took 13 to 14 minutes
wall a corner, from its folders' file times.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf cell a file: xschem schematics and symbols, the coil's SPICE model, and the `vco` and `pll_top` levels of instances |
| `benches/` | The bench scripts (`vco.py`, `stress.py`, `loop.py`) and the measurement code (`measure.py`) |
| `model/` | Behavioural blocks in Verilog-A and XSPICE, used for the swap runs of the loop |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code, their cases, and planted faults |
| `doc/` | The design review, the control-logic rules, design notes and plots |
| `runs/` | Records of runs: the whole-loop runs, the swap runs and the table of the CI sign-off run |
| `tools/` | Netlisting and set-up scripts |

The schematics connect by net labels on device pins. `make netlists` turns each into a SPICE
subcircuit under `build/netlist/`, and `make symbols` rewrites the symbols from the schematics.

## Design notes

`doc/design_review.rst` keeps the review of the plan, `doc/control.rst` the rules that the control
logic must keep, and `doc/notes/` a short note on every design failure met so far, with its cause
and fix.
