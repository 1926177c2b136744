# gunmetal-iq

gunmetal-iq is the quadrature transmit clock of a 10 Gb/s quarter-rate serializer on sky130. An
integer-N charge-pump PLL multiplies a 156.25 MHz reference by 32 to 5 GHz, and a CML divide-by-2
turns that into 2.5 GHz I and Q clocks for the serializer, with a 5-bit capacitive trim that removes
the I/Q phase error after lock. The oscillator is an LC VCO whose NMOS cross-coupled pair sits at the
taps of a 1:1 tapped coil, so the tank swings about twice the pair's swing. That buys phase noise
without stressing the pair. Everything runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

The whole loop locks on transistors at typical, and the control logic `pll_ctrl` starts it,
searches the band, locks, calibrates the I/Q trim and watches for loss of lock around a behavioural
model fitted at each corner. The noise budget, the spur and ripple benches, the drawn divider and
the logic's flow come next; `signoff/pending` lists them.

```
 refclk ──►┌─────┐ up,dn ┌────┐    ┌────────┐ vctrl ┌──────────────────────┐ taps ┌─────────┐ I,Q ┌────────┐ 2.5 GHz
 156.25M   │ pfd ├──────►│ cp ├───►│ filter ├──┬───►│ vco: coil, core,     ├─────►│ div2_iq ├──┬─►│ iq_buf ├──┬─► 50 fF a side
           │     │       └────┘    └────────┘  │    │ bank, varactor       │      └────┬────┘  │  └────────┘  │
           └──▲──┘                             │    └──────────▲───────────┘        iq_trim     │          iq_detector
              │ fb  ┌───────────┐ ┌──────────┐ │  vctrl_mon    │ band[3:0]                      │          comparator
              └─────┤ tspc_div8 ◄─┤ cml2cmos ◄─┴── div2 ◄──────┼────────────────────────────────┘
                    └───────────┘ └──────────┘                 │
           lock_det, refdiv2, bias                pll_ctrl
```

## Results

Every transistor figure below comes from a schematic simulation in ngspice with junction areas and
estimated wire loads (no layout is drawn yet). Model figures come from the behavioural model fitted
at that corner to the same schematics. All come from the CI sign-off run of commit f2341ae
(`.ci/run` on a clean clone, `signoff run signoff/pll.toml`, exit 0, SIGNOFF OPEN, faults 4 of 4
caught), whose whole table `runs/signoff.md` keeps. That commit measures the VCO table as stepped
runs with the tank running and starts the later chain passes from the first pass's end state. The
filter's C2 was cut to 0.9 pF for the phase margin with the tuning lag, which made the model's
agreement with the transistors worse (24.08, 20.95 and 13.23% before). The run records in `runs/`
describe the benches' earlier runs.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency, band 15 at 0.35 V | at most 4.90 GHz | 4.529 | 4.399 | 4.680 | `vco` | schematic | met |
| VCO highest frequency, band 0 at the window top | at least 5.10 GHz | 5.405 | 5.291 | 5.538 | `vco` | schematic | met |
| Smallest overlap of adjacent bands | at least 10 MHz | 88.2 | 54.5 | 119.7 | `vco` | schematic | met |
| Largest voltage across two terminals of a device, 1.89 V, worst of -40, 27, 125 C | at most 1.95 V | 1.911 | 1.921 | 1.912 | `stress` | schematic | met |
| VCO lowest frequency at -40 / 125 C (own row) | at most 4.90 GHz | 4.532 / 4.529 | 4.399 / 4.401 | 4.680 / 4.669 | `vco_temp` | schematic | met |
| VCO highest frequency at -40 / 125 C (own row) | at least 5.10 GHz | 5.409 / 5.404 | 5.290 / 5.292 | 5.538 / 5.521 | `vco_temp` | schematic | met |
| Band 15 starts at the window bottom, Q 10, -40 / 125 C (own row) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | `vco_temp` | schematic | met |
| Pump up and down mismatch over the window, worst of three temperatures (own row) | at most 10% | 5.15 | 3.92 | 6.90 | `pump` | schematic | met |
| Static phase offset at the window centre, three temperatures (own row) | within 20 ps | -8.49 to +0.60 | -2.58 to +0.53 | -5.74 to -2.17 | `lockdet` | schematic | met |
| Lock from reset, band search included, worst of the nominal and both 2% reference ends | at most 20 us | 12.66 | 12.66 | 12.79 | `model` | model | met |
| Phase margin at the worst lock point, with the tuning lag and half a reference period of delay | at least 45 deg | 52.65 | 48.42 | 52.59 | `model` | model | met |
| Bandwidth (stretch) | 2 to 4.5 MHz | 2.59 | 2.90 | 2.29 | `model` | model | met |
| Settling run from preset codes with a phase error | 1 | 1 | 1 | 1 | `settle` | schematic, fitted oscillator | met |
| Feedback edges in ten transistor cycles, less ten | 0 | 0 | 0 | 0 | `settle` | schematic | met |
| Correction of the right sign in ten transistor cycles | 1 | 1 | 1 | 1 | `settle` | schematic | met |
| Model against ten transistor cycles, phase step | at most 20% | 29.45 | 25.52 | 16.31 | `settle` | schematic and model | unmet at tt and ss |
| Whole transistor loop locks after a 100 ps reference step | 1 | 1 | | | `loop` | schematic | met |
| Model against the whole transistor loop, phase step | at most 20% | 29.75 | | | `loop` | schematic and model | unmet |
| Analog power of the locked loop | at most 36 mW | 26.69 | | | `loop` | schematic | met |
| Self-checking logic bench and the lock monitor's Icarus bench, failed checks (18 cases, 182 checks) | 0 | 0 | | | `logic` | RTL around the model | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | `logic` | RTL | met |

The model's calibration freezes code 16, 16 and 15 at tt, ss and ff with cal_fail low.
The rows of the project's own at -40, 27 and 125 C also cover the pump's idle node (at most 78.7 mV
from vctrl against 100), the clamp's start from 0 V (at most 0.978 us against 1.2, and BIAS lasts
1.50 us) and the lock detector's in-lock, early, late and stopped-feedback cases, which read right at
every corner and temperature. The model's cold starts lock near the window centre because the
pump's switches are held off while the clamp is on, so the band search counts at the clamp level.

The model still answers the 100 ps step with about 10 mV less vctrl deviation than the transistors
at tt (notes, varactor bias taken from the centre tap; loop runs 27 to 39). The varactor slices'
bias now comes from the coil's centre tap, so the tuning follows vctrl within about 150 ns where it
lagged for 300 ns; the transistor runs start the step after the tank has settled; the model's
curve takes the measured gain at the window centre; and the fit reads C2 on vctrl as the loop loads
it. The filter's own C2 is now 0.9 pF, so vctrl carries about 1.6 pF with the pump, the monitor and
the varactor cell on it, which wins back the margin that the tuning lag costs at ss.
Model and transistors now give the same phase error within 2 ps in each of the ten cycles at tt,
but the transistors put 2 to 7 fC a cycle more charge on vctrl than the pump current times the phase
error. A scratch run traced it to the pump's own nodes, which lag a moving vctrl (notes), and the
model's pump does not carry that charge yet. The planted faults `bank_drain_vdd`
(`device_stress`), `filter_c2_side` (`phase_margin`), `cal_chop_sense` and `lock_miss_rule`
(`logic_bench`) are checked in CI.

### Model against transistors

`model_error_pct` compares the control voltage's response to the same reference phase step. Both
runs start in lock at the same band and control voltage, and the reference steps 100 ps ahead. In
each cycle after the step, vctrl is sampled a quarter of a reference period before the reference
edge, where the pump is idle, less its value before the step. The figure is the largest difference
between the model's and the transistors' samples over the largest transistor sample, in percent.
The settle bench takes ten cycles, the loop bench every cycle until the transistors read locked.
A unit test builds both responses from the loop's difference equations and reads 60 to 120% for a
pump current twice the other's and 200% for a swapped sign.

![VCO tuning curves at tt](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock.png)

Both plots are drawn by `tools/plots.py` from bench run folders of the first landing (`vco` and
`loop` at tt, schematic); they have not been redrawn on the cells of this landing.

The limits are the specification's. A row not listed here is not built yet and stands in
`signoff/pending`.

## Getting started

The machine must have the EDA tools of this kind of host on its path (ngspice, xschem, OpenVAF,
Icarus Verilog, Verilator, Yosys, Magic, Netgen, KLayout) and the sky130A PDK under `$PDK_ROOT`.
`tools/setup.sh` installs the rest (Debian and PyPI packages). Then:

```
tools/setup.sh
make test model CORNER=tt
```

`make test` is the test command: it runs the unit tests of the measurement, fit and model code with
pytest. The other targets build the netlists, the Verilog-A models and the logic's d_cosim library
first, then run one bench through `signoff sim`:

| Target | Runs |
|---|---|
| `make model CORNER=X` | the block fit at corner X and the model's cold starts, loop gain and calibration |
| `make loop CORNER=X` | the block fit, the settling run and the ten transistor cycles at corner X |
| `make loop-transistors` | the block fit and the whole transistor loop at typical |
| `make logic` | the Icarus reset test, the lock monitor's Icarus bench and the self-checking logic cases around the model fitted at typical |
| `make bench BLOCK=B CORNER=X` | one block bench: `vco`, `vco_temp`, `amp_step`, `stress`, `pump` or `lockdet` |
| `make signoff` | the whole sign-off |

CI (`.ci/run`) builds, tests and signs off from a clean clone.

## Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits
(`signoff/pll.limits.toml`, a copy of the specification's rows) over the tt, ss and ff corners, and
checks that each planted fault fails its row. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows or parts are still open, it ends with SIGNOFF OPEN, and `signoff/pending`
says what is open and why.

## Run time

CPU of each bench a run (ngspice and Python, as the bench prints it) in the CI run of commit f2341ae
on a clean clone, with the sign-off's 8 workers on this 8-core machine, against the plan's budget a
run. Every configuration's spec runs start at once, so the CPU figures carry the machine's full load.

| Bench | CPU a run | Of which the block fit | Budget |
|---|---|---|---|
| `loop` (tt only) | 1977 s, 32.0 minutes of wall | 172 s (lock band) | 2400 s, 40 minutes |
| `settle` | 970 / 1148 / 1043 s | 159 / 172 / 194 s (lock band) | 900 s (fit 120 s) |
| `logic` (tt only) | 944 s | 397 s | 900 s |
| `model` | 539 / 566 / 609 s | 397 / 429 / 468 s | 420 s (fit 240 s) |
| `vco` | 468 / 552 / 622 s | | 400 s |
| `vco_temp`, -40 / 125 C | 59 / 59, 97 / 62, 60 / 52 s | | 120 s a temperature |
| `stress`, -40 / 27 / 125 C | 130 / 109 / 108, 148 / 110 / 122, 110 / 94 / 95 s | | 120 s a condition |
| `lockdet`, each temperature | 42 to 45 s | | 60 s a condition |
| `pump`, each temperature | 5 to 6 s | | 20 s a condition |

Figures separated by a slash are tt, ss and ff. The `settle` and `loop` benches fit the lock band
alone (every band at the window centre, the lock band's two ends, pump, filter and lag). The VCO
table runs as one transient a control value that steps the band code with the tank running, and the
start-up runs stop once their own rule holds, which took the `vco_temp` bench from 333 to 347 s a
corner to 111 to 159 s and `stress` from about 640 s to 300 to 380 s a corner. The later chain
passes and the locked run start from the first pass's end state, and the locked run is judged every
four cycles once the model's count is reached.

Benches that need the same fit share it: the `model` and `logic` benches at typical, the `settle`
and `loop` benches at typical, and the logic's planted faults, which change only the logic. The first
bench to need a fit measures it and stores its parameters in `build/fitstore/` under the hash of the
corner's header, the cells' netlists and the bench, model and circuit sources, and the others read
it. A bench that read a shared fit prints `fit_shared = 1` and no fit CPU of its own. The `loop` bench
never waits for another bench's fit and measures its own when the fit is under way elsewhere.

The CI run took 2888 s of wall (3348 s before): the build and tests, spec runs 1922 s led by the
`loop` job, and the planted faults 941 s, over their 10 minutes. The two logic faults each rerun the
whole `logic` bench, fit included, and took 929 and 931 s of wall beside the `model` bench at three
corners for `filter_c2_side` (852 s) and the stress cases for `bank_drain_vdd` (455 s).
The next CI run, of 256d044 with the same code, took 4005 s of wall, over 60 minutes:
the `loop` job about 52 minutes and every bench's CPU 6 to 58% higher, with the machine's
other load not logged (`runs/ci.md`, run 9). `signoff/pending` lists `ci_time` and `fit_cpu` with the
attempts.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf cell a file: xschem schematics and symbols, the coil's SPICE model, and the `vco` and `pll_top` levels of instances |
| `rtl/` | The control logic `pll_ctrl` in SystemVerilog, its Icarus reset test, the lock monitor's unit bench and its d_cosim wrapper |
| `benches/` | The bench scripts and their ngspice decks, the block fit (`fit.py`), the model bench (`model.py`), the transistor loop benches (`transistor.py`), the logic bench (`logic.py`), the measurement code (`measure.py`) and the runner of a bench's independent parts (`parts.py`) |
| `model/` | The behavioural model: Verilog-A oscillator with dividers, pump and filter, XSPICE phase detector, lock detector and I/Q path, and `pll_ctrl` through d_cosim |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests, their cases, and planted faults |
| `doc/` | The design review, the control logic's document, design notes and plots |
| `runs/` | Records of runs, failures included |
| `tools/` | Netlisting, set-up and plotting scripts |

The schematics connect by net labels on device pins. `make netlists` turns each into a SPICE
subcircuit under `build/netlist/`, and `make symbols` rewrites the symbols from the schematics.

## Design notes

`doc/design_review.rst` keeps both reviews with the run that covers each finding, `doc/control.rst`
the control logic's document, and `doc/notes/` a short note on every design failure met so far, with its cause
and fix.
