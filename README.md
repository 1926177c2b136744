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
at that corner to the same schematics. All come from the CI sign-off run of commit c5a4887
(`.ci/run` on a clean clone, `signoff run signoff/pll.toml`, exit 0, SIGNOFF OPEN, faults 4 of 4
caught), whose whole table `runs/signoff.md` keeps. That commit has the VCO's repaired tail
reference, set point and amplitude loop, and the pump's sink matched to its up source by a replica.
The run records in `runs/` describe the benches' earlier runs.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency, band 15 at 0.35 V | at most 4.90 GHz | 4.526 | 4.387 | 4.686 | `vco` | schematic | met |
| VCO highest frequency, band 0 at the window top | at least 5.10 GHz | 5.406 | 5.280 | 5.560 | `vco` | schematic | met |
| Smallest overlap of adjacent bands | at least 10 MHz | 87.4 | 54.6 | 126.6 | `vco` | schematic | met |
| Largest voltage across two terminals of a device, 1.89 V, worst of -40, 27, 125 C | at most 1.95 V | 1.910 | 1.908 | 1.912 | `stress` | schematic | met |
| VCO lowest frequency at -40 / 125 C (own row) | at most 4.90 GHz | 4.528 / 4.526 | 4.383 / 4.388 | 4.686 / 4.673 | `vco_temp` | schematic | met |
| VCO highest frequency at -40 / 125 C (own row) | at least 5.10 GHz | 5.407 / 5.409 | 5.272 / 5.279 | 5.560 / 5.545 | `vco_temp` | schematic | met |
| Band 15 starts at the window bottom, Q 10, -40 / 125 C (own row) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | `vco_temp` | schematic | met |
| Smaller tap swing of the two range points, -40 / 125 C (own row) | at least 0.527 V | 0.590 / 0.570 | 0.555 / 0.536 | 0.630 / 0.611 | `vco_temp` | schematic | met |
| Larger tap swing of the two range points, -40 / 125 C (own row) | at most 0.657 V | 0.602 / 0.583 | 0.576 / 0.552 | 0.640 / 0.622 | `vco_temp` | schematic | met |
| Swing overshoot after a 4% set-point step, band 0, Q 12, worst of -40 and 125 C (own row) | at most 20% | 0.83 | 0.81 | 10.53 | `amp_step` | schematic | met |
| Swing within 10% of the step of its final value (own row) | at most 300 ns | 8 | 40 | 10 | `amp_step` | schematic | met |
| Swing's peak to peak over the last 40 ns after the step (own row) | at most 1% | 0.018 | 0.21 | 0.036 | `amp_step` | schematic | met |
| Pump up and down mismatch over the window, worst of three temperatures and two supplies (own row) | at most 10% | 0.67 | 0.66 | 0.90 | `pump` | schematic | met |
| Pump idle node's largest offset from vctrl (own row) | at most 10 mV | 19.60 | 17.57 | 29.14 | `pump` | schematic | unmet |
| Pump's idle and source nodes back after a 50 mV vctrl step (own row) | at most 19.2 ns | 9.1 | 21.9 | 9.1 | `pump` | schematic | unmet at ss |
| Static phase offset at the window centre (own row) | within 20 ps | -14.97 to -0.82 | -6.80 to +0.67 | -15.21 to -5.29 | `lockdet` | schematic | met |
| Static phase offset at 0.35 V (own row) | within 20 ps | -26.29 to -21.86 | -23.24 to -16.18 | -28.40 to -18.67 | `lockdet` | schematic | unmet |
| Static phase offset at vdd - 0.45 V (own row) | within 20 ps | +2.09 to +6.87 | +7.13 to +19.78 | -1.06 to +1.22 | `lockdet` | schematic | met |
| Lock from reset, band search included, worst of the nominal and both 2% reference ends | at most 20 us | 12.66 | 12.82 | 12.79 | `model` | model | met |
| Phase margin at the worst lock point, with the tuning lag and half a reference period of delay | at least 45 deg | 52.90 | 49.23 | 51.34 | `model` | model | met |
| Bandwidth (stretch) | 2 to 4.5 MHz | 2.61 | 2.99 | 2.13 | `model` | model | met |
| Settling run from preset codes with a phase error | 1 | 1 | 1 | 1 | `settle` | schematic, fitted oscillator | met |
| Feedback edges in ten transistor cycles, less ten | 0 | 0 | 0 | 0 | `settle` | schematic | met |
| Correction of the right sign in ten transistor cycles | 1 | 1 | 1 | 1 | `settle` | schematic | met |
| Model against ten transistor cycles, phase step | at most 20% | 24.97 | 17.10 | 27.47 | `settle` | schematic and model | unmet at tt and ff |
| Whole transistor loop locks after a 100 ps reference step | 1 | 1 | | | `loop` | schematic | met |
| Model against the whole transistor loop, phase step | at most 20% | 24.97 | | | `loop` | schematic and model | unmet |
| Analog power of the locked loop | at most 36 mW | 26.13 | | | `loop` | schematic | met |
| Self-checking logic bench and the lock monitor's Icarus bench, failed checks (18 cases, 182 checks) | 0 | 0 | | | `logic` | RTL around the model | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | `logic` | RTL | met |

The pump and lock detector rows are held at 1.71 and 1.89 V and at -40, 27 and 125 C at every
corner. The model's calibration freezes code 16, 16 and 15 at tt, ss and ff with cal_fail low.
The project's own rows also cover the clamp's start from 0 V (at most 0.621 us against 1.2, and BIAS
lasts 1.50 us) and the lock detector's in-lock, early, late and stopped-feedback cases, which read
right at every corner, temperature and supply. The model's cold starts lock near the window centre
because the pump's switches are held off while the clamp is on, so the band search counts at the
clamp level.

The pump's up and down currents now match within 0.9% at the present vctrl, so what is left of the
idle node's offset is the idle follower's own (about +18 mV at 0.35 V and -15 mV at the window
top), and it costs the static offset at 0.35 V. A follower at L 2 um met both rows, but its input
gates on vctrl spoiled the loop filter's fit, so it was not kept (notes, pump sink matched by a
replica). The VCO's swing now falls 3 to 4% from -40 to 125 C where it rose about 15%, and it
is 2 to 6% lower at typical than before.

The model answers the 100 ps step with less vctrl deviation than the transistors at tt and ff. The
transistors put a few fC a cycle more charge on vctrl than the pump current times the phase error,
from the pump's own nodes, which lag a moving vctrl (notes). The fitted pump now carries a charge
that follows vctrl's change through one lag, fitted from the pump's recovery run, which took the
figure at tt from 29.45 to 24.97% and at ss from 25.52 to 17.10%, while ff rose from 16.31 to 27.47%.
The planted faults `bank_drain_vdd` (`device_stress`), `filter_c2_side` (`phase_margin`),
`cal_chop_sense` and `lock_miss_rule` (`logic_bench`) are checked in CI.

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

A bench runs its independent parts at once; on a shared machine `BENCH_WORKERS=N` caps how many.
CI (`.ci/run`) builds, tests and signs off from a clean clone.

## Sign-off

The project needs the `signoff` command, which judges every figure against the locked limits
(`signoff/pll.limits.toml`, a copy of the specification's rows) over the tt, ss and ff corners, and
checks that each planted fault fails its row. Its last line is the verdict, and only SIGNOFF PASS is
signed off. While rows or parts are still open, it ends with SIGNOFF OPEN, and `signoff/pending`
says what is open and why.

## Run time

CPU of each bench a run (ngspice and Python, as the bench prints it) in the CI run of commit c5a4887
on a clean clone, with the sign-off's 8 workers on this 8-core machine, against the plan's budget a
run. Every configuration's spec runs start at once, so the CPU figures carry the machine's full load.

| Bench | CPU a run | Of which the block fit | Budget |
|---|---|---|---|
| `loop` (tt only) | 2668 s, 43.6 minutes of wall | 159 s (lock band) | 2400 s, 40 minutes |
| `settle` | 1300 / 1503 / 1474 s | 186 / 191 / 196 s (lock band) | 900 s (fit 120 s) |
| `logic` (tt only) | 549 s | none, the `model` bench's fit at tt was read | 900 s |
| `model` | 608 / 591 / 591 s | 459 / 448 / 447 s | 420 s (fit 240 s) |
| `vco` | 465 / 517 / 446 s | | 400 s |
| `vco_temp`, -40 / 125 C | 84 / 92, 139 / 120, 75 / 73 s | | 120 s a temperature |
| `amp_step`, -40 / 125 C | 49 / 51, 71 / 55, 46 / 51 s | | 120 s a condition |
| `stress`, -40 / 27 / 125 C | 129 / 141 / 140, 152 / 157 / 164, 130 / 121 / 119 s | | 120 s a condition |
| `lockdet`, each temperature and supply | 77 to 98 s | | 60 s a condition |
| `pump`, each temperature and supply | 15 to 27 s | | 20 s a condition |

Figures separated by a slash are tt, ss and ff. The `settle` and `loop` benches fit the lock band
alone (every band at the window centre, the lock band's two ends, pump, filter and lag). The VCO
table runs as one transient a control value that steps the band code with the tank running, and the
start-up runs stop once their own rule holds. The later chain passes and the locked run start from
the first pass's end state, and the locked run is judged every four cycles once the model's count
is reached.

Benches that need the same fit share it: the `model` and `logic` benches at typical, the `settle`
and `loop` benches at typical, and the logic's planted faults, which change only the logic. The first
bench to need a fit measures it and stores its parameters in `build/fitstore/` under the hash of the
corner's header, the cells' netlists and the bench, model and circuit sources, and the others read
it. A bench that read a shared fit prints `fit_shared = 1` and no fit CPU of its own. The `loop` bench
never waits for another bench's fit and measures its own when the fit is under way elsewhere, as it
did in this run.

The CI run took 3370 s of wall: the build and tests, spec runs 2615 s led by the `loop` job, and the
planted faults 728 s (941 s in the run of f2341ae, where both logic faults fitted anew), over their
10 minutes. The faults run at once: `filter_c2_side` (727 s) fits the `model` bench's three corners
anew because its patched filter changes the fit, and the two logic faults read the stored fit (662
and 663 s). The `loop` job took 43.6 minutes against 32.0 in the run of f2341ae: its locked run
took 1964 s of CPU for 127 cycles against 1484 s for about 119, with the pump's replica branch and
matching amplifier in the whole deck. The `loop`, `settle`, `model`, `vco`, `stress`, `lockdet` and
`pump` benches and `vco_temp` at ss are over their budgets; `signoff/pending` lists `ci_time` and
`fit_cpu` with the attempts (`runs/ci.md`, run 10).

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
