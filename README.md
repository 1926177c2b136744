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

RESULTS_TABLE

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

TIMING

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf cell a file: xschem schematics and symbols, the coil's SPICE model, and the `vco` and `pll_top` levels of instances |
| `benches/` | The bench scripts (`vco.py`, `stress.py`, `loop.py`) and the measurement code (`measure.py`) |
| `model/` | Behavioural blocks in Verilog-A and XSPICE, used for the swap runs of the loop |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests of the measurement code, their cases, and planted faults |
| `doc/` | The design review, the control-logic rules, design notes and plots |
| `runs/` | Records of runs outside CI |
| `tools/` | Netlisting and set-up scripts |

The schematics connect by net labels on device pins. `make netlists` turns each into a SPICE
subcircuit under `build/netlist/`, and `make symbols` rewrites the symbols from the schematics.

## Design notes

`doc/design_review.rst` keeps the review of the plan, `doc/control.rst` the rules that the control
logic must keep, and `doc/notes/` a short note on every design failure met so far, with its cause
and fix.
