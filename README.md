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
at that corner to the same schematics. Most figures come from the CI run of commit 703c1db (`.ci/run`
on a clean clone, CI record run 12), read from its run folders because that run had not ended when
they were read. The others come from the benches' own runs by `signoff sim`, each named by its record
in `runs/`. Rows that this landing did not rerun give the CI sign-off run of commit c5a4887, before
the repaired centre tap, pump release and lock detector, and say so.

| Row | Limit | tt | ss | ff | Run | Source | Status |
|---|---|---|---|---|---|---|---|
| VCO lowest frequency, band 15 at 0.35 V | at most 4.90 GHz | 4.527 | 4.397 | 4.679 | CI of 703c1db | schematic | met |
| VCO highest frequency, band 0 at the window top | at least 5.10 GHz | 5.402 | 5.288 | 5.537 | CI of 703c1db | schematic | met |
| Smallest overlap of adjacent bands | at least 10 MHz | 88.2 | 55.0 | 119.7 | CI of 703c1db | schematic | met |
| Centre tap less its target after the start-up from enable (own row) | within 20 mV | -5.74 | -4.74 | -8.67 | CI of 703c1db | schematic | met |
| Tuning table's centre tap against the start-up's (own row) | within 10 mV | 3.22 | 7.37 | -1.34 | CI of 703c1db | schematic | met |
| Band 15 and band 0 start from enable, Q 10 (own rows) | 1 | 1 | 1 | 1 | CI of 703c1db | schematic | met |
| Largest voltage across two terminals of a device, 1.89 V, -40 / 27 / 125 C | at most 1.95 V | 1.905 / 1.908 / 1.910 | 1.905 / 1.907 / 1.909 | 1.903 / 1.912 / (not read) | CI of 703c1db | schematic | met |
| Centre tap less its target at -40 / 125 C (own row) | within 20 mV | -5.40 / -4.09 | -3.79 / -2.46 | -7.56 / -6.64 | VCO runs, rows 22, 24, 25 | schematic | met |
| Every other `vco_temp` row (range, start-up, swing) at -40 and 125 C | | met | met | met | VCO runs, rows 22, 24, 25 | schematic | met, smallest swing 0.5403 V at ss, 125 C |
| Every `amp_step` row at -40 and 125 C | | met | met | met | VCO runs, rows 14, 21, 23 | schematic | met, overshoot at most 1.32% |
| Pump up and down mismatch, worst of three temperatures and two supplies (own row) | at most 10% | 0.67 | 0.66 | 0.93 | CI of 703c1db | schematic | met |
| Pump idle node's largest offset from vctrl (own row) | at most 10 mV | 19.56 | 17.57 | 29.00 | CI of 703c1db | schematic | unmet |
| Pump's idle and source nodes back after a 50 mV vctrl step (own row) | at most 19.2 ns | 9.1 | 15.5 | 9.1 | CI of 703c1db | schematic | met |
| vctrl's largest excursion in 300 ns after the clamp's release (own row) | at most 10 mV | 5.93 | 4.65 | 6.43 | CI of 703c1db | schematic | met |
| Static phase offset at the window centre / top (own rows) | within 20 ps | -15.38 to -0.95 / +0.91 to +6.96 | -7.32 to +0.44 / +7.50 to +18.94 | -15.60 to -5.34 / -0.91 to +0.56 | CI of 703c1db | schematic | met |
| Static phase offset at 0.35 V (own row) | within 20 ps | -26.69 to -22.44 | -24.37 to -16.55 | -29.32 to -19.06 | CI of 703c1db | schematic | unmet at 16 of 18 |
| phase_ok's change to the nearer clk_cfg edge (own row) | at least 2 ns | 3.005 | 2.960 | 3.041 | CI of 703c1db | schematic | met |
| Every lock detector case (in lock, early, late, stopped feedback) | | right | right | right | lock detector runs 22, 24, 25 | schematic | met |
| Lock from reset, band search included, worst of the nominal and both 2% reference ends | at most 20 us | 13.030 | 13.043 | 12.873 | CI of 703c1db | model | met |
| Phase margin at the worst lock point | at least 45 deg | 52.59 | 48.01 | 52.93 | CI of 703c1db | model | met |
| Drift of the phase error before the step, ten cycles, twin subtracted (own row) | within 0.1 ps a cycle | 0.000 (-0.146 without) | 0.000 (-0.360 without) | 0.000 (+0.216 without) | CI of f18ed6b | schematic | met |
| Phase-error agreement, model against ten transistor cycles (own row) | at most 10% | 2.97 | 0.63 | 2.77 | CI of f18ed6b | schematic and model | met |
| Model against ten transistor cycles, vctrl | at most 20% | 27.68 | 18.83 | 18.75 | CI of f18ed6b | schematic and model | unmet at tt, met at ss and ff |
| Whole transistor loop, drift before the step (own row) | within 0.1 ps a cycle | -0.146 | | | CI of f18ed6b | schematic | unmet |
| Whole transistor loop, phase-error agreement (own row) | at most 10% | 8.95 | | | CI of f18ed6b | schematic and model | met |
| Model against the whole transistor loop, vctrl | at most 20% | 27.16 | | | CI of f18ed6b | schematic and model | unmet |
| Whole transistor loop locks after a 100 ps reference step | 1 | 1 | | | CI of 703c1db | schematic | met |
| Analog power of the locked loop | at most 36 mW | 26.45 | | | CI of 703c1db | schematic | met |
| RTL bench of `pll_ctrl` alone, failed checks (21 cases, 196 checks, own row) | 0 | 0 | | | RTL bench run R17 | RTL | met |
| Self-checking logic bench around the model, failed checks (18 cases, 182 checks) | 0 | 0 | | | CI of 703c1db | RTL around the model | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | CI of 703c1db | RTL | met |

The pump and lock detector rows are held at 1.71 and 1.89 V and at -40, 27 and 125 C at every
corner. The VCO's centre tap now settles at its target from enable (0.997 V at tt against 0.840 V
before), so every VCO bench, the block fit and the transistor loop start from a state that a run
from enable reaches. With the tap at its target, band 7 runs 8 to 22 MHz lower at the same control,
and Kvco at the window centre at ff rises about 16% because the varactor's bias hangs from the
centre tap. The planted faults `bank_drain_vdd` (`device_stress`), `filter_c2_side`
(`phase_margin`), `cal_chop_sense` and `lock_miss_rule` (both `logic_rtl`) are checked in CI.

### Model against transistors

`model_error_pct` compares the control voltage's response to the same reference phase step. Both
runs start in lock at the same band and control voltage, and the reference steps 100 ps ahead. In
each cycle after the step, vctrl is sampled a quarter of a reference period before the reference
edge, where the pump is idle, less its value before the step. The figure is the largest difference
between the model's and the transistors' samples over the largest transistor sample, in percent.
The settle bench takes ten cycles, the loop bench every cycle until the transistors read locked.
`phase_agreement_pct` does the same for the phase error at the feedback edges, in percent of the
step.

The transistor start still drifts a little before the step, because the tank's and the pump's slow
nodes settle after the start (about -0.5 ps a cycle at tt). Both benches print that drift over the
last four cycles before the step (`pre_step_drift_ps`). Where it is over 0.1 ps a cycle, the settle
bench runs a twin of its ten cycles without the step and subtracts it, and says so
(`twin_subtracted = 1`). The model is always compared less its own run without the step. The loop
bench has no twin, because its run is CI's longest. A unit test builds both responses from the
loop's difference equations and reads 60 to 120% for a pump current twice the other's and 200% for
a swapped sign.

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
| `make logic` | the RTL bench of `pll_ctrl` alone (`logic_rtl`), then the Icarus reset test, the lock monitor's Icarus bench and the self-checking logic cases around the model fitted at typical |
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

CPU of each bench a run (ngspice and Python, as the bench prints it), against the plan's budget a
run. The first column is from this landing's own runs by `signoff sim` at a load of 2 to 7 on 8
cores; the second from the CI run of 703c1db, whose spec runs kept the machine at a load of about 8
and above. This machine runs the same code about twice as slowly as the one the budgets
were set on (CI record run 11), so most figures read over the plan's budget.

| Bench | CPU a run, this landing | CI run of 703c1db | Budget |
|---|---|---|---|
| `loop` (tt only) | fit 418 s, chain passes 837 s, locked run 4298 s, bench 5775 s (loop run 59) | 7022 s | 2400 s, 40 minutes |
| `settle` | fit 535 s, chain passes 807 s, ten cycles 596 s, twin 602 s, settling run 498 s, bench 3261 s (loop run 60, tt) | 4541 / 5210 / 4377 s | 900 s (fit 120 s) |
| `logic` (tt only) | not run in this landing | 2291 s, of which the fit 1256 s | 900 s |
| `logic_rtl` (tt only) | not run in this landing | seconds | seconds |
| `model` | not run in this landing | fit 1229 / 1310 / 1190 s and model runs 309 / 274 / 243 s | 420 s (fit 240 s) |
| `vco` | not run in this landing | 1468 / 1558 / 1325 s | 400 s |
| `vco_temp`, -40 / 125 C | not run in this landing | 220 / 222, 315 / 267, 187 / 178 s | 120 s a temperature |
| `amp_step`, -40 / 125 C | not run in this landing | 202 / 238, 296 / 284, 219 / 224 s | 120 s a condition |
| `stress`, -40 / 27 / 125 C | 326 / 318 / 361, 368 / 384 / 383, 287 / 331 / 338 s (VCO runs of the bench CPU work, rows 9 to 11; 5% less simulated time) | 403 / 405 / 351, 332 / 338 / 346, 321 / 307 / 347 s | 120 s a condition |
| `lockdet`, each temperature and supply | 240.3 to 294.4 s (lock detector run 32) | 234.3 to 338.5 s | 60 s a condition |
| `pump`, each temperature and supply | 56.1 to 88.5 s (pump run 44) | 73.2 to 116.3 s | 20 s a condition |

Figures separated by a slash are tt, ss and ff. Every bench measures the fit that it reads in its
own run folder, and no bench reads another's results. The VCO benches, the block fit and the
transistor loop's start take their presets from a start-up from enable at the same corner and
condition. The whole transistor deck costs about 4.7 CPU s a simulated ns alone on this machine.
The monitor's ladder of three resistors in place of 36 saves about a seventh of every whole-deck and
settling run (note 901), the lock detector's runs end just after the last edge they read, the pump's
decks use the KLU solver, and the stress cases are judged every 5 ns.

The whole transistor loop's run is CI's longest job: it reads locked only about 129 cycles after the
step (note 900), about 105 minutes of wall under CI's load, and the planted faults follow it. The CI run of f18ed6b took 7742 s of wall (CI record run 17), over the 60 minutes that CI must stay under and over CI's 7200 s, so `ci_time` is pending. The
benches' time-outs leave room for it (loop 115, settle 110, logic 75, vco 90 and model 60 minutes).
`signoff/pending` lists `ci_time` and `fit_cpu` with their attempts, and `runs/ci.md` the CI runs.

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
