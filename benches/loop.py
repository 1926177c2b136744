#!/usr/bin/env python3
"""Whole transistor loop: lock from a preset band and control voltage after a reference phase step."""

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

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

# The reference edge after release leads the free-running feedback edge by this much
STEP = 0.5e-9
START_UP = 40e-9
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
.model chargepump_model chargepump icp=400u""",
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
# Free-running VCO and divider for the behavioural oscillator: 5.0 GHz near the window centre
VCODIV = {"f0": 5.03e9, "kvco": 150e6, "v0": 0.85}


def circuit(behavioural):
    """pll_top when every block is transistors, else the blocks one by one."""
    if not behavioural:
        return """xtop ref oi_p oi_n oq_p oq_n clk_cfg fb phase_ok vc_low vc_high cmp_out vctrl
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ en_bias en_vco en_div en_cp clamp en_det cmp_clk cmp_az vdd 0 pll_top""", "xtop."
    lines = [(BEHAVIOURAL if block in behavioural else TRANSISTOR)[block].format(**VCODIV) for block in TRANSISTOR]
    return "\n".join(lines), ""


def deck(name, first_edge, release, stop, folder, vdd, behavioural=()):
    band = "\n".join(f"vband{bit} band{bit} 0 {vdd if BAND >> bit & 1 else 0}" for bit in range(4))
    trim = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if TRIM >> bit & 1 else 0}" for bit in range(5))
    # Smooth edges with no breakpoints: a breakpoint that lands a rounding error away from a time
    # point stops ngspice with 'timestep too small'.
    sharp = 2.2 / (EDGE * 2 * math.pi / REF_PERIOD)
    ramp = EDGE / 4.4
    body, prefix = circuit(behavioural)
    models = "".join(f'.include "{ROOT / "model" / name}"\n' for name in ("pfd.spice", "loop_filter.spice"))
    osdi = "".join(f"pre_osdi {ROOT / 'build' / 'osdi' / name}.osdi\n" for name in ("vcodiv", "chargepump"))
    levels = "".join(f'.include "{ROOT / "circuits" / name}"\n' for name, needed in
                     (("vco.spice", "vcodiv" not in behavioural), ("pll_top.spice", not behavioural)) if needed)
    loads = "" if "vcodiv" in behavioural else """* serializer load, 50 fF a side
cload_ip oi_p 0 50f
cload_in oi_n 0 50f
cload_qp oq_p 0 50f
cload_qn oq_n 0 50f
"""
    kick = f".ic v({prefix}tap_p)=1.02 v({prefix}tap_n)=0.98" if "vcodiv" not in behavioural else ""
    return f"""* gunmetal-iq loop, {name}
.include "{os.environ['SIGNOFF_HEADER']}"
.include "{os.environ['SIGNOFF_NETLIST']}"
{levels}{models}
* supply and reference
vvdd vdd 0 {vdd}
bref ref_source 0 v={vdd}*0.5*(1+tanh({sharp:.4f}*sin(6.283185307*(time-{first_edge:.9e})/{REF_PERIOD})))
rref ref_source ref {SOURCE_OHMS}

* preset codes; the clamp holds vctrl at the window centre until release
{band}
{trim}
ven_bias en_bias 0 {vdd}
ven_vco en_vco 0 {vdd}
ven_div en_div 0 {vdd}
ben_cp en_cp 0 v={vdd}*0.5*(1+tanh((time-{release:.9e})/{ramp:.3e}))
bclamp clamp 0 v={vdd}*0.5*(1-tanh((time-{release:.9e})/{ramp:.3e}))
ven_det en_det 0 0
vcmp_clk cmp_clk 0 0
vcmp_az cmp_az 0 0

{body}

{loads}
* small differential kick to start the tank
{kick}

.tran 4p {stop:.6e} 0 4p
.control
{osdi}set num_threads=1
save v(ref) v(fb) v(vctrl) i(vvdd)
run
set wr_singlescale
set wr_vecnames
wrdata {folder / (name + '.txt')} v(ref) v(fb) v(vctrl) i(vvdd)
.endc
.end
"""


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if done.returncode or failed:
        sys.exit(f"loop: ngspice failed in {name}: {failed[:2] or done.returncode}; see {folder / (name + '.log')}")
    return read_wrdata(folder / f"{name}.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help=f"blocks to run behavioural, of {','.join(TRANSISTOR)}")
    behavioural = tuple(filter(None, parser.parse_args().behavioural.split(",")))
    if unknown := set(behavioural) - set(TRANSISTOR):
        sys.exit(f"loop: no block {', '.join(sorted(unknown))}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = vdd / 2

    # Free-running feedback edges with the pump off and the clamp on
    stop = START_UP + 6 * REF_PERIOD
    first = simulate("free_running", deck("free_running", 1e-9, stop * 2, stop, folder, vdd, behavioural), folder)
    fb_edges = crossings(first["time"], first["v(fb)"], half)
    fb_edges = fb_edges[fb_edges > START_UP]
    if len(fb_edges) < 2:
        sys.exit(f"loop: the feedback clock gave {len(fb_edges)} edges after {START_UP * 1e9:.0f} ns of start-up")
    print(f"free_running_mhz = {1e-6 * (len(fb_edges) - 1) / (fb_edges[-1] - fb_edges[0]):.6f}")

    # The same run with the reference placed so that, at release, it leads the feedback by STEP
    target = fb_edges[0] - STEP
    release = target - 1e-9
    stop = target + SETTLE_RUN
    waves = simulate("settle", deck("settle", target, release, stop, folder, vdd, behavioural), folder)

    time, ref, fb = waves["time"], waves["v(ref)"], waves["v(fb)"]
    keep = time >= release
    figures = lock_figures(time[keep], ref[keep], fb[keep], half, half, cycles=LOCK_CYCLES)
    edges, errors = phase_error(time[keep], ref[keep], fb[keep], half, half)
    window_start = time[-1] - LOCK_CYCLES * REF_PERIOD
    print(f"locked = {int(figures['locked'])}")
    print(f"phase_pp_ps = {figures['pp_s'] * 1e12:.3f}")
    print(f"frequency_error_ppm = {figures['ppm']:.3f}")
    try:
        print(f"settle_ns = {settling_time(edges - release, errors, 10e-12) * 1e9:.2f}")
    except ValueError as error:
        print(f"loop: no settling time: {error}", file=sys.stderr)
    print(f"phase_error_final_ps = {errors[-LOCK_CYCLES:].mean() * 1e12:.2f}")
    print(f"vctrl_final_v = {waves['v(vctrl)'][time >= window_start].mean():.4f}")
    print(f"power_mw = {supply_power(time, waves['i(vvdd)'], vdd, window_start, time[-1]) * 1e3:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
