# gunmetal-iq

gunmetal-iq is the quadrature transmit clock of a 10 Gb/s quarter-rate serializer on sky130. An
integer-N charge-pump PLL multiplies a 156.25 MHz reference by 32 to 5 GHz, and a CML divide-by-2
turns that into 2.5 GHz I and Q clocks for the serializer, with a 5-bit capacitive trim that removes
the I/Q phase error after lock. The oscillator is an LC VCO whose NMOS cross-coupled pair sits at the
taps of a 1:1 tapped coil, so the tank swings about twice the pair's swing. That buys phase noise
without stressing the pair. Everything runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

The whole loop locks on transistors at typical, and the control logic `pll_ctrl` starts it,
searches the band, locks, calibrates the I/Q trim and watches for loss of lock around a behavioural
model fitted at each corner. The calibration works on the model only: on the circuits as drawn it
fails until the detector's chop is built. The noise budget, the spur and ripple benches, the drawn divider and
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
at that corner to the same schematics. Every figure comes from the CI run of commit 681d57d
(`.ci/run` on a clean clone, CI record run 21), which ended SIGNOFF OPEN with only pending rows
unmet and every planted fault caught. A figure for a range of conditions gives the worst or the
span over them.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency, band 15 at 0.35 V | at most 4.90 GHz | 4.527 | 4.397 | 4.679 | schematic | met |
| VCO highest frequency, band 0 at the window top | at least 5.10 GHz | 5.402 | 5.288 | 5.537 | schematic | met |
| Smallest overlap of adjacent bands | at least 10 MHz | 88.2 | 55.0 | 119.7 | schematic | met |
| Centre tap less its target after the start-up from enable (own row) | within 20 mV | -6.10 | -5.21 | -9.15 | schematic | met |
| Tuning table's centre tap against the start-up's (own row) | within 10 mV | 3.55 | 7.27 | 1.15 | schematic | met |
| Band 15 and band 0 start from enable, Q 10 (own rows) | 1 | 1 | 1 | 1 | schematic | met |
| Largest voltage across two terminals of a VCO, I/Q divider or detector enable device, 1.89 V, -40 / 27 / 125 C | at most 1.95 V | 1.905 / 1.909 / 1.912 | 1.906 / 1.907 / 1.909 | 1.903 / 1.913 / 1.910 | schematic | met |
| The same for the bias cell, trim, buffers, detector core and feedback divider through the enable edges (own row) | at most 1.95 V | 2.522 / 2.495 / 2.439 | 2.531 / 2.498 / 2.434 | 2.517 / 2.498 / 2.449 | schematic | unmet |
| I/Q and feedback dividers, tank cycles per feedback cycle, low and high passives, 1.71 and 1.89 V, -40 and 125 C (own row) | 31.9 to 32.1 | 31.999 to 32.000 | 32.000 | 31.999 to 32.000 | schematic | met |
| Smallest I/Q divider output swing, the same conditions (own row) | at least 0.35 V | 0.458 | 0.475 | 0.441 | schematic | met |
| VCO range at -40 and 125 C, lowest / highest | at most 4.90 / at least 5.10 GHz | 4.531 / 5.402 | 4.399 / 5.288 | 4.679 / 5.520 | schematic | met |
| Tank swing at -40 and 125 C, smallest and largest | 0.527 to 0.657 V | 0.572 to 0.603 | 0.540 to 0.579 | 0.611 to 0.640 | schematic | met |
| Centre tap less its target at -40 / 125 C (own row) | within 20 mV | -4.09 / -5.81 | -3.17 / -2.94 | -8.06 / -7.48 | schematic | met |
| Amplitude loop step at -40 and 125 C, overshoot / settling | at most 20% / 300 ns | 0.79% / 24.0 ns | 1.21% / 47.0 ns | 1.08% / 21.0 ns | schematic | met, held at every condition |
| Pump up and down mismatch, three temperatures and two supplies (own row) | at most 10% | 0.67 | 0.66 | 0.93 | schematic | met |
| Pump idle node's largest offset from vctrl (own row) | at most 10 mV | 19.56 | 17.57 | 29.00 | schematic | unmet |
| Pump's idle and source nodes back after a 50 mV vctrl step (own row) | at most 19.2 ns | 9.1 | 15.5 | 9.1 | schematic | met |
| Pump clamp's start (own row) | at most 1.2 us | 0.629 | 0.948 | 0.350 | schematic | met |
| vctrl's largest excursion in 300 ns after the clamp's release (own row) | at most 10 mV | 5.93 | 4.65 | 6.43 | schematic | met |
| Static phase offset at the window centre / top (own rows) | within 20 ps | -15.38 to -0.95 / +0.91 to +6.96 | -7.32 to +0.44 / +7.50 to +18.94 | -15.60 to -5.34 / -0.91 to +0.56 | schematic | met |
| Static phase offset at 0.35 V (own row) | within 20 ps | -26.69 to -22.44 | -24.37 to -16.55 | -29.32 to -19.06 | schematic | unmet at 16 of 18 |
| Lock detector's sample margin (own row) | at least 100 ps | 310.3 | 320.8 | 291.1 | schematic | met |
| phase_ok's change to the nearer clk_cfg edge (own row) | at least 2 ns | 3.005 | 2.960 | 3.041 | schematic | met |
| Every lock detector case (in lock, early, late, stopped feedback) | | right | right | right | schematic | met |
| Lock from reset, band search included, worst of the nominal and both 2% reference ends | at most 20 us | 12.938 | 12.938 | 13.003 | model | met |
| Phase margin at the worst lock point | at least 45 deg | 52.60 | 47.80 | 52.53 | model | met |
| Largest phase margin of the fitted filter (own row) | at least 65.5 deg | 68.54 | 68.52 | 68.56 | schematic filter, model's equation | met |
| Tank model's largest residual at its 20 measured points (printed) | | 0.720 MHz | 0.918 MHz | 0.589 MHz | schematic | printed |
| Drift of the phase error before the step, ten cycles, twin subtracted (own row) | within 0.1 ps a cycle | 0.000 | 0.000 | 0.000 | schematic | met |
| Phase-error agreement, model against ten transistor cycles (own row) | at most 10% | 2.92 | 1.21 | 2.70 | schematic and model | met |
| Model against ten transistor cycles, vctrl | at most 20% | 28.67 | 13.89 | 19.78 | schematic and model | unmet at tt, met at ss and ff |
| Whole transistor loop, drift before the step (own row) | within 0.1 ps a cycle | -0.146 | | | schematic | unmet |
| Whole transistor loop, phase-error agreement (own row) | at most 10% | 8.93 | | | schematic and model | met |
| Model against the whole transistor loop, vctrl | at most 20% | 28.25 | | | schematic and model | unmet |
| Whole transistor loop locks after a 100 ps reference step | 1 | 1 (129 cycles) | | | schematic | met |
| Analog power of the locked loop | at most 36 mW | 26.44 | | | schematic | met |
| RTL bench of `pll_ctrl` alone, failed checks (21 cases, 196 checks, own row) | 0 | 0 | | | RTL | met |
| Self-checking logic bench around the model at its design values, failed checks (18 cases, 182 checks) | 0 | 0 | | | RTL around the model | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | RTL | met |

The pump and lock detector rows are held at 1.71 and 1.89 V and at -40, 27 and 125 C at every
corner. The divider rows pair each corner's transistors with the kit's passives at both ends, at
both supply and temperature ends; typical passives and two mismatch seeds were run once outside CI
(divider runs 12 and 13). The stress bench drives each enable from its own pair of kit inverters, as
the logic drives `pll_top`. The VCO's centre tap settles at its target from enable, so every VCO bench, the block fit
and the transistor loop start from a state that a run from enable reaches. The planted faults and
what they fail in CI: `bank_drain_vdd` (`device_stress`, 2.567 to 2.647 V against 1.95 V),
`filter_c2_side` (`filter_margin`, 50.56 to 50.62 deg against 65.5), `cal_chop_sense` and
`lock_miss_rule` (both `logic_rtl`).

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
| `make logic` | the RTL bench of `pll_ctrl` alone (`logic_rtl`), then the Icarus reset test, the lock monitor's Icarus bench and the self-checking logic cases around the model at its design values |
| `make bench BLOCK=B CORNER=X` | one block bench: `vco`, `vco_temp`, `amp_step`, `stress`, `divider`, `pump` or `lockdet` |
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

CPU of each bench over its corners and conditions, from the `cpu_s` that it prints, in the CI run
of commit 681d57d (CI record run 21, 8 cores, no other job of the project running), against the
CI run of 8298c3f (CI record run 19, 6 cores) and the plan's budget. The machine ran slower in this
session: the loop and settle benches, whose decks changed only by the divider's sizes and two
enable capacitors, took 49% and 55% more CPU and gave the same lock and settling figures.

| Bench | Runs | CPU, CI run of 681d57d | CPU, CI run of 8298c3f | Budget |
|---|---|---|---|---|
| `loop` | tt | 3793 s | 2539 s | 2300 s |
| `settle` | 3 corners | 7070 s | 4548 s | 2200 s |
| `model` | 3 corners | 1825 s | 1276 s | 900 s |
| `logic` | tt | 745 s | 565 s | 300 s |
| `logic_rtl` | tt | 2 s | 2 s | 30 s |
| `vco` | 3 corners | 1577 s | 1235 s | 700 s |
| `vco_temp` | 6 conditions | 538 s | 485 s | 400 s |
| `stress` | 9 conditions, five cases each | 1487 s | 979 s (four cases) | 500 s |
| `divider` | 24 conditions | 2121 s | | none planned |
| `amp_step` | 6 conditions | 408 s | 356 s | 250 s |
| `pump` | 18 conditions | 836 s | 646 s | 250 s |
| `lockdet` | 18 conditions | 2078 s | 1911 s | 700 s |
| `filter` | 3 corners | 1 s | 1 s | |
| faults (4 of 4 caught) | stress at 9 conditions, `logic_rtl` twice, `filter` | 1224 s | 887 s | 500 s |
| sign-off | | 23,705 s | 15,430 s | 9,000 s |
| whole CI run | | 23,988 s, 4001 s of wall | 15,619 s, 3010 s of wall | |

`.ci/run` prints the cores it has, each phase's wall, this table and the CPU of the whole run. It
stops the sign-off 105 minutes after its start, prints the runs still going with their wall, CPU
and log tails, and fails. Every bench's `minutes` is about three times its wall at tt on a quiet
machine (the K3 run records in `runs/`). On 8 cores the wall is the whole transistor loop (about 40
minutes on the faster machine, 63 minutes in run 21) and the fault phase (3 to 8 minutes). The sign-off is over its 9,000 s, so a clean clone
pinned to two cores takes about half the CPU in wall, past the 100 minutes it must stay under. The
two-core run of 8298c3f (CI record run 20) was stopped by the guard at 105 minutes with 12,439 s of
CPU spent and the lock detector's runs still going, and `ci_time` and `fit_cpu` are pending. The largest parts left are the lock
detector's 18 conditions at about 106 s each, the settle bench's transistor runs (chain passes,
ten cycles and the twin, about 950 s at tt) and the whole loop's locked run (about 1,900 s).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | One leaf cell a file: xschem schematics and symbols, the coil's SPICE model, and the `vco` and `pll_top` levels of instances |
| `rtl/` | The control logic `pll_ctrl` in SystemVerilog, its Icarus reset test, the lock monitor's unit bench and its d_cosim wrapper |
| `benches/` | The bench scripts and their ngspice decks, the block fit (`fit.py`), the model bench (`model.py`), the transistor loop benches (`transistor.py`), the logic bench (`logic.py`), the loop filter's own bench (`filter.py`), the measurement code (`measure.py`) and the runner of a bench's independent parts (`parts.py`) |
| `model/` | The behavioural model: Verilog-A oscillator with dividers, pump and filter, XSPICE phase detector, lock detector and I/Q path, and `pll_ctrl` through d_cosim |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Unit tests, their cases, and planted faults |
| `doc/` | The design review, the control logic's document, design notes and plots |
| `runs/` | Records of runs, failures included |
| `tools/` | Netlisting, set-up and plotting scripts, and CI's table of each bench's CPU (`cpu_table.py`) and report of the runs still going when it stops the sign-off (`running_runs.py`) |

The schematics connect by net labels on device pins. `make netlists` turns each into a SPICE
subcircuit under `build/netlist/`, and `make symbols` rewrites the symbols from the schematics.

## Design notes

`doc/design_review.rst` keeps both reviews with the run that covers each finding, `doc/control.rst`
the control logic's document, and `doc/notes/` a short note on every design failure met so far, with its cause
and fix.
