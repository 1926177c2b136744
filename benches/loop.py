#!/usr/bin/env python3
"""Whole transistor loop: lock from a preset band and control voltage after a reference phase step.

The pump is on and the clamp holds vctrl at its level near the window centre from the operating point, as ACQUIRE
leaves them before it releases the clamp; the clamp is released as the reference steps ahead."""

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import crossings, lock_figures, phase_error, read_wrdata, settling_time, supply_power  # noqa: E402

ROOT = HERE.parent
REF_PERIOD = 6.4e-9
EDGE = 50e-12
SOURCE_OHMS = 50

# Band whose typical tuning curve crosses 5.0 GHz nearest the window centre, and the mid trim code
BAND = 6
TRIM = 16

# The reference's phase step. The clamp holds until the bias has settled and the phase detector has
# seen reference edges, since the detector's flip-flops come out of the operating point in any
# state. The oscillator's frequency still drifts by about 1500 ppm over its first 100 ns as the
# varactor slices' bias settles (notes, oscillator drift after start-up), so the reference is placed
# on the free-running feedback edge at the step, and the run after the step is long enough for the
# filter's zero (R C1 = 0.23 us) to take out the offset between the clamp level and the lock point.
STEP = 0.1e-9
START_UP = 30e-9
STEP_AT = 100e-9
SETTLE_RUN = 1.0e-6
LOCK_CYCLES = 20

# Behavioural stand-ins for the swap runs, each replacing one block of pll_top
BEHAVIOURAL = {
    "bias": """iib_vco vdd ib_vco 20u
iib_div vdd ib_div 40u
iib_buf vdd ib_buf 20u
iib_cp vdd ib_cp 20u
iib_det vdd ib_det 20u""",
    "vcodiv": """nvcodiv vctrl fb vdd 0 vcodiv_model
.model vcodiv_model vcodiv f0={f0} kvco={kvco} v0={v0}""",
    "pfd": "xpfd ref fb up up_b dn dn_b vdd 0 pfd_behav",
    "cp": """ncp up dn vctrl clamp en_cp vdd 0 chargepump_model
.model chargepump_model chargepump icp=400u vclamp={preset:.4f}""",
    "filter": "xfilter vctrl 0 loop_filter_behav",
}
TRANSISTOR = {
    "bias": "xbias vdd 0 en_bias ib_vco ib_div ib_buf ib_cp ib_det bias",
    "vcodiv": """xvco tap_p tap_n vctrl band0 band1 band2 band3 ib_vco en_vco vdd 0 vco
xdiviq tap_p tap_n i_p i_n q_p q_n ib_div en_div vdd 0 div2_iq
xtrim i_p i_n q_p q_n trim0 trim1 trim2 trim3 trim4 vdd 0 iq_trim
xbuf i_p i_n q_p q_n oi_p oi_n oq_p oq_n ib_buf vdd 0 iq_buf
xdiv2 i_p i_n half_p half_n ib_div vdd 0 div2
xcml half_p half_n clk_div8 vdd 0 cml2cmos
xtspc clk_div8 fb vdd 0 tspc_div8""",
    "pfd": "xpfd ref fb up up_b dn dn_b vdd 0 pfd",
    "cp": "xcp up up_b dn dn_b vctrl clamp ib_cp en_cp vdd 0 cp",
    "filter": "xfilter vctrl 0 loop_filter",
}
TOP = """xtop ref oi_p oi_n oq_p oq_n clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det cmp_clk cmp_az vdd 0 pll_top"""
LOADS = """* serializer load, 50 fF a side
cload_ip oi_p 0 50f
cload_in oi_n 0 50f
cload_qp oq_p 0 50f
cload_qn oq_n 0 50f"""

# Behavioural oscillator and divider for the swap runs
VCODIV = {"f0": 5.03e9, "kvco": 150e6, "v0": 0.85}


def circuit(behavioural, chain, preset):
    """The blocks of the run, and the prefix of the tank's nodes. A chain run holds vctrl and has
    only the bias, oscillator and dividers, to find the free-running feedback edges cheaply."""
    blocks = ("bias", "vcodiv") if chain else tuple(TRANSISTOR)
    if not chain and not behavioural:
        return TOP, "xtop."
    return "\n".join((BEHAVIOURAL if block in behavioural else TRANSISTOR)[block].format(preset=preset, **VCODIV)
                     for block in blocks), ""


def deck(name, folder, vdd, behavioural, chain, control, stop, reference=(1e-9, 0, 1, 0)):
    """reference: the time of an edge before the step, the time that the reference starts (in a
    low half), the time of the phase step and clamp release (in a low half) and the step, which
    makes it lead. control: the held vctrl of a chain run, or the behavioural pump's clamp level."""
    body, prefix = circuit(behavioural, chain, control)
    transistor_chain = "vcodiv" not in behavioural
    band = "\n".join(f"vband{bit} band{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(4))
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if TRIM >> bit & 1 else 0}" for bit in range(5))
    levels = [name for name, needed in (("vco.spice", transistor_chain), ("pll_top.spice", not behavioural)) if needed]
    includes = "\n".join(f'.include "{ROOT / "circuits" / level}"' for level in levels)
    models = "\n".join(f'.include "{ROOT / "model" / model}"' for model in ("pfd.spice", "loop_filter.spice"))
    osdi = "\n".join(f"pre_osdi {ROOT / 'build' / 'osdi' / model}.osdi" for model in ("vcodiv", "chargepump"))
    # A chain run holds vctrl; the whole loop's pump holds it through its clamp until the step. The
    # transistor loop's operating point is solved with vctrl at the clamp level, the clamp's own DC
    # level: left free, Newton wandered and the kit's varactor model overflowed cosh on the way.
    # ngspice crashes on an .ic at a node of OSDI devices alone, so the behavioural pump has none.
    edge, start, step_at, step = reference
    hold = (f"vhold vctrl 0 {control:.4f}" if chain else
            "" if "cp" in behavioural else f".ic v(vctrl)={control:.4f}")

    def rise(at, width):
        return f"0.5*(1+tanh((time-{at:.9e})/{width:.3e}))"
    clamp = f"bclamp clamp 0 v={vdd}*(1-{rise(step_at, EDGE / 4.4)})"
    phase = f"6.283185307*((time-{edge:.9e})/{REF_PERIOD}+{step / REF_PERIOD:.6f}*{rise(step_at, 4 * EDGE)})"
    gate = rise(start, 4 * EDGE)
    kick = f".ic v({prefix}tap_p)=1.02 v({prefix}tap_n)=0.98" if transistor_chain else ""

    # Smooth edges with no breakpoints: a breakpoint that lands a rounding error away from a time
    # point stops ngspice with 'timestep too small'.
    sharp = 2.2 / (EDGE * 2 * math.pi / REF_PERIOD)
    return f"""* gunmetal-iq loop, {name}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
{includes}
{models}

* supply and reference
vvdd vdd 0 {vdd}
bref ref_source 0 v={vdd}*0.5*(1+tanh({sharp:.4f}*sin({phase})))*{gate}
rref ref_source ref {SOURCE_OHMS}

* preset codes, pump on and clamp holding from the start
{band}
{trim}
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
ven_div en_div 0 {vdd}
ven_cp en_cp 0 {vdd}
{clamp}
ven_det en_det 0 0
vcmp_clk cmp_clk 0 0
vcmp_az cmp_az 0 0

{body}
{LOADS if transistor_chain else ""}

* held control voltage of a chain run, and a small differential kick to start the tank
{hold}
{kick}

.tran 4p {stop:.6e} 0 4p
.control
{osdi}
set num_threads=1
save v(ref) v(fb) v(vctrl) i(vvdd)
run
set wr_singlescale
set wr_vecnames
wrdata {folder / (name + '.txt')} v(ref) v(fb) v(vctrl) i(vvdd)
.endc
.end
"""


def clamp_deck(vdd):
    """The pump's clamp level: the operating point of the bias and pump with the clamp on."""
    return f"""* gunmetal-iq loop, clamp level
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
vvdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
ven_cp en_cp 0 {vdd}
vclamp clamp 0 {vdd}
vup up 0 0
vup_b up_b 0 {vdd}
vdn dn 0 0
vdn_b dn_b 0 {vdd}
{TRANSISTOR["bias"]}
{TRANSISTOR["cp"]}
{TRANSISTOR["filter"]}
.control
set num_threads=1
op
print v(vctrl)
.endc
.end
"""


def run_ngspice(name, text, folder):
    """Runs a deck in batch and returns its log; any error line voids the run."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if done.returncode or failed:
        sys.exit(f"loop: ngspice failed in {name}: {failed[:2] or done.returncode}; see {folder / (name + '.log')}")
    return output


def clamp_level(folder, vdd):
    for line in run_ngspice("clamp", clamp_deck(vdd), folder).splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == "v(vctrl)":
            return float(words[1])
    sys.exit(f"loop: no clamp level from the operating point; see {folder / 'clamp.log'}")


def simulate(name, text, folder):
    run_ngspice(name, text, folder)
    return read_wrdata(folder / f"{name}.txt")


def feedback_edges(waves, half, name, after):
    edges = crossings(waves["time"], waves["v(fb)"], half)
    if len(edges[edges > START_UP]) < 2:
        sys.exit(f"loop: the feedback clock of {name} gave {len(edges)} edges after {START_UP * 1e9:.0f} ns of start-up")
    return edges[edges > after]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help=f"blocks to run behavioural, of {','.join(TRANSISTOR)}")
    parser.add_argument("--step-ns", type=float, default=STEP * 1e9, help="phase step of the reference, which then leads")
    parser.add_argument("--f0-ghz", type=float, default=VCODIV["f0"] * 1e-9, help="behavioural oscillator at the window centre")
    arguments = parser.parse_args()
    behavioural = tuple(filter(None, arguments.behavioural.split(",")))
    if unknown := set(behavioural) - set(TRANSISTOR):
        sys.exit(f"loop: no block {', '.join(sorted(unknown))}")
    VCODIV["f0"] = arguments.f0_ghz * 1e9
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2
    centre = (0.35 + vdd - 0.45) / 2

    # Free-running feedback edges at the clamp level, up to the step
    held = centre if "cp" in behavioural else clamp_level(folder, vdd)
    print(f"clamp_v = {held:.4f}")
    waves = simulate("free_running", deck("free_running", folder, vdd, behavioural, True, held, STEP_AT + 2 * REF_PERIOD),
                     folder)
    edges = feedback_edges(waves, half, "free_running", 0)
    late = edges[(edges > STEP_AT - 6 * REF_PERIOD) & (edges < STEP_AT)]
    if len(late) < 2:
        sys.exit(f"loop: the free-running feedback gave {len(late)} edges in the six cycles before the step")
    free_running = (len(late) - 1) / (late[-1] - late[0])
    print(f"free_running_mhz = {free_running * 1e-6:.6f}")
    print(f"free_running_ppm = {(free_running * REF_PERIOD - 1) * 1e6:.1f}")

    # The whole loop with the pump on and the clamp holding: the reference starts with the feedback,
    # stands on its last free-running edge before the step, and steps ahead of it as the clamp lets go
    aligned = late[-1]
    start = edges[0] - REF_PERIOD / 4
    step_at = aligned + round((STEP_AT - aligned) / REF_PERIOD) * REF_PERIOD - REF_PERIOD / 4
    step = arguments.step_ns * 1e-9
    stop = step_at + SETTLE_RUN
    release = step_at
    waves = simulate("settle", deck("settle", folder, vdd, behavioural, False, held, stop,
                                    (aligned, start, step_at, step)), folder)

    time, ref, fb = waves["time"], waves["v(ref)"], waves["v(fb)"]
    keep = time >= release
    figures = lock_figures(time[keep], ref[keep], fb[keep], half, half, cycles=LOCK_CYCLES)
    edge_times, errors = phase_error(time[keep], ref[keep], fb[keep], half, half)
    window_start = time[-1] - LOCK_CYCLES * REF_PERIOD
    print(f"locked = {int(figures['locked'])}")
    print(f"phase_pp_ps = {figures['pp_s'] * 1e12:.3f}")
    print(f"frequency_error_ppm = {figures['ppm']:.3f}")
    print(f"phase_error_first_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_final_ps = {np.mean(errors[-LOCK_CYCLES:]) * 1e12:.2f}")
    try:
        print(f"settle_ns = {settling_time(edge_times - release, errors, 10e-12) * 1e9:.2f}")
    except ValueError as error:
        print(f"loop: no settling time: {error}", file=sys.stderr)
    print(f"vctrl_final_v = {waves['v(vctrl)'][time >= window_start].mean():.4f}")
    print(f"power_mw = {supply_power(time, waves['i(vvdd)'], vdd, window_start, time[-1]) * 1e3:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
